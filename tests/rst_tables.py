# Sections and simple tables of the reStructuredText pages that the package writes, read back by the tests

import re


def sections(text):
    """Sections by their title, underlined with -, each its lines."""
    lines = text.splitlines()
    result, title = {}, None
    for index, line in enumerate(lines):
        if index + 1 < len(lines) and line and re.fullmatch(r"-+", lines[index + 1]) \
                and len(lines[index + 1]) == len(line):
            title = line
            result[title] = []
        elif title is not None:
            result[title].append(line)
    return result


def tables(lines):
    """Every simple table in lines, as rows of cells cut at the columns of its rule."""
    found, index = [], 0
    while index < len(lines):
        if re.fullmatch(r"=+( +=+)*", lines[index]):
            spans = [match.span() for match in re.finditer(r"=+", lines[index])]
            rules = [place for place in range(index, len(lines)) if lines[place] == lines[index]][:3]
            assert len(rules) == 3, f"table at line {index} has no closing rule"

            def cells(line):
                starts = [start for start, _ in spans] + [None]
                return [line[starts[column]:starts[column + 1]].strip() for column in range(len(spans))]

            found.append([cells(lines[rules[0] + 1])] + [cells(line) for line in lines[rules[1] + 1:rules[2]]])
            index = rules[2] + 1
        else:
            index += 1
    return found
