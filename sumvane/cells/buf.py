# pfscl_buf_1, the fundamental cell with one input

from .topology import NMOS, PMOS, Cell, Device, load_fingers, tail_fingers


def pfscl_buf(sizes, name="pfscl_buf_1"):
    cell = Cell(name=name, inputs=("A",), outputs=("X",), function={"X": "A"})

    # tail on VBN
    cell.devices.append(Device("MT", NMOS, "S", "VBN", "VSS", "VSS", sizes.w_tail, sizes.l_tail,
                               tail_fingers(sizes.w_tail)))

    # input branch pulls YN, centre branch pulls X
    cell.devices.append(Device("M1", NMOS, "YN", "A", "S", "VSS", sizes.w_n, sizes.l_n))
    cell.devices.append(Device("M3", NMOS, "X", "YN", "S", "VSS", sizes.w_centre, sizes.l_centre))

    # PMOS loads with their gates on VSS
    loads = load_fingers(sizes.w_p)
    cell.devices.append(Device("MR1", PMOS, "YN", "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads))
    cell.devices.append(Device("MR2", PMOS, "X", "VSS", "VDD", "VDD", sizes.w_p, sizes.l_p, loads))
    return cell
