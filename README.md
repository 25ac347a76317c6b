# Sumvane

Sumvane is a cell library in positive feedback source coupled logic (PFSCL) for the IHP SG13G2 process, and the Python package that builds it. It is meant for the digital part of a radiation-tolerant read-out chip, next to sensitive analog blocks. A PFSCL gate draws a constant tail current and switches a small swing, so it disturbs the supply and the substrate far less than static CMOS.

Every signal is single-ended. A logic 1 is VDD and a logic 0 is VDD minus the swing, VDD / 3 (0.40 V at 1.20 V). Outputs must reach VDD - 0.85 x VDD / 3 for a 0 and VDD - 0.05 x VDD / 3 for a 1, and every check drives inputs at exactly those levels, so a chain of cells closes. The tail current of every gate (20.6 uA at drive 1 at the typical corner, in the design report of the committed sizes) is set by one bias voltage, VBN, which runs as a Metal1 rail through every cell of a row.

The package sizes each stage with the design procedure of "Impact of multi threshold transistor in positive feedback source coupled logic (PFSCL) fundamental cell" (Appendix, equations 32 to 37), from device parameters that it fits to ngspice sweeps of the kit's models. It writes each cell's schematic from its topology, draws the layout by writing a Magic Tcl script and running Magic in batch, and writes the LEF abstract with Magic's `lef write`. It characterises every cell on its extracted netlist in ngspice and writes the Liberty files and the Verilog models' specify delays from them (doc/characterisation.rst).

## Cells

| cell | function | state | module |
| --- | --- | --- | --- |
| pfscl_buf_1 | X = A | drawn, 17.28 um by 3.78 um | sumvane/cells/buf.py |
| pfscl_bias | VBN for a row segment of 14 to 32 drive-1 tails | drawn, 149.76 um by 3.78 um | sumvane/cells/bias.py |
| pfscl_xor2_1 | X = A ^ B | drawn, 36.00 um by 3.78 um (doc/xor2.rst) | sumvane/cells/xor2.py |
| pfscl_dlhq_1 | D latch, transparent while GATE is 1 | drawn, 40.80 um by 3.78 um (doc/latch.rst) | sumvane/cells/dlhq.py |
| pfscl_dfrq_1 | D flip-flop, rising CLK, RESET_B low clears Q | drawn, 84.96 um by 3.78 um (doc/latch.rst) | sumvane/cells/dfrq.py |

The sizes are those of the committed LEF (lef/sumvane_pfscl.lef), which `make views` writes. Every cell has the ports VDD, VSS and VBN besides its signals. The open items of the library are listed in signoff/pending, which CI prints on every run.

## Row template

| item | value |
| --- | --- |
| row height | 3.78 um, as sg13g2_stdcell |
| site | PfsclSite, 0.48 um by 3.78 um, in lef/sumvane_pfscl.lef |
| VDD and VSS rails | Metal1, 0.44 um, centred on the top and bottom cell edges |
| VBN rail | Metal1, 0.30 um, centred 0.84 um above the VSS rail centre, full cell width |
| taps | continuous ptap under VSS and ntap under VDD in every cell |

PFSCL cells are placed only in rows of PfsclSite, which carry the VBN rail, and never in the kit's CoreSite rows.

## Cells and stages

Every cell is one module under sumvane/cells, named in the cells table above. The module lists the cell's stages from left to right, the joins between them, and the sizes each stage takes from the design procedure. The devices of a stage come from its kind in sumvane/cells/stages.py, and each device carries its stage and its role (tail, input, input_b, upper, lower, centre, input_load, output_load). A stage kind also fixes its strips: the fundamental stage has the input switch, the tail and the centre switch in one NMOS strip that shares S, and the two loads in one PMOS strip that shares VDD.

| stage kind | inputs | Y | YN |
| --- | --- | --- | --- |
| fundamental | I0 | I0 | !I0 |
| nor2 | I0, I1 in parallel | I0 + I1 | !(I0 + I1) |
| ao21 | I0 in parallel with the series pair I1 over I2 | I0 + I1 I2 | !(I0 + I1 I2) |
| latch | D, the clock that opens it, the clock that closes it | D while open, held while closed | its complement |
| latch_clear_closed | as latch, and a clear R that pulls Y low while closed | as latch, 0 while R and closed | its complement |
| latch_clear | as latch, and a clear R that pulls YN low open or closed | as latch, 1 while R | as latch, 0 while R |

A stage names its Y node by its output and, where another stage or a port takes it, its YN node by its complement. The switches of a series pair are 1.4 x W_N wide (STACK_SCALE), for the reason given in doc/xor2.rst. A stage can be drawn mirrored, so that the inputs of two stages meet at their common edge. The registry in `sumvane/cells/__init__.py` maps each cell name to its module. The schematic and Verilog writers, the layout generator and the design procedure all take a cell from it, and an unknown name fails with the list of known cells.

The layout generator (sumvane/layout/cell.py) draws a cell in six steps:

1. place the columns, each stage at the narrowest height of its NMOS band, side by side;
2. draw the diffusion and poly;
3. wire each stage;
4. wire between stages: every join, and every cell input that more than one stage takes, gets a Via1 on its strap or pins and a horizontal Metal2 track, the shortest net on the lowest track that clashes with no other net's track, via or jog (sumvane/layout/metal2.py);
5. draw the wells, taps and rails;
6. label the pins in the schematic's order.

pfscl_bias has a layout of its own (sumvane/layout/bias.py), chosen by its cell's `layout = "bias"`. Its plan is a table of strips by device role, and a device or resistor whose role the table does not place is refused. From left to right it places the three rppd divider bars, stacked and 38 um long, then the PMOS mirrors, the replica's loads in one strip and the start-up pull-up under the ntap, then the NMOS strips (amplifier pair, its tail, the NMOS mirror with the start-up kick, the start-up sense, and the replica's unit stacks in pairs that share their output R), and last the VBN capacitor. Every transistor is drawn at the width, length and finger count of its device, so the replica follows the stage sizes of the design procedure. Nets between strips run on five Metal2 tracks, each labelled with its net in the top cell, and VDD, VSS and VBN are taken from their rails.

Magic writes rppd without its pSD and EXTBlock (14/0 and 111/0), which the kit's rule deck and Magic's own GDS reader need to see the resistor. The layout step therefore adds both around the divider bars to build/gds/pfscl_bias.gds with KLayout (sumvane/layout/gds.py) after Magic has written the file.

The kit's rule values are in sumvane/layout/template.py under their codes in the SG13G2 layout rules (Gat.b for the GatPoly space, for example), and a test compares each with the rule tables of the kit's KLayout deck.

A cell can also be described in TOML, with its ports, stages and joins. tests/cases/two_buffers.toml describes two buffers in series as one cell. `make stages` draws it under build/described (`python -m sumvane describe tests/cases/two_buffers.toml`) and judges it with the kit's DRC and LVS (`signoff run signoff/two_buffers.toml --only drc,lvs`). It is a test of the stage drawing, not a library cell.

## Tools

You need the IHP SG13G2 kit under `$PDK_ROOT` (`$PDK_ROOT/ihp-sg13g2`), Magic, ngspice with the kit's OSDI models, Python 3.11 or later, and `signoff`, the sign-off command that judges the library. Only a last line of `SIGNOFF PASS` from `signoff run` means signed off. `SIGNOFF OPEN` means that everything that failed is on the pending list.

## Benches

The benches, and the fixture of every cell in sign-off, take VBN from pfscl_bias, loaded with the rest of the 32 tails it serves. The circuit, its sizes and its loop are described in doc/bias.rst. The loads are generated subcircuits (benches/bias_loads.spice, written by the design step from the stage sizes): sumvane_stack, a two-level stack like the cell's replica on its own output, sumvane_stacks, count such stacks in saturation with their outputs joined, as a row's gates load VBN, and sumvane_tails, count drive-1 tails with their drains on VSS. The bias bench and the sign-off fixture take sumvane_stacks, because a tail on VSS has about 40% more gate capacitance than one in saturation (95.1 against 67.1 fF for a 4.615/2.0 um tail at slow_1p08V_m40C, printed by tests/test_loop.py::test_replica_tails_load_vbn_in_the_deck). The margin and levels benches keep sumvane_tails, because they judge operating points only, where the load on VBN draws no current, and a change of their element lines would change the draws of the zero_level_mismatch row. The rppd divider of pfscl_bias needs the kit's resistor models (cornerRES.lib) next to the MOS models.

| bench | figures | specification rows |
| --- | --- | --- |
| margin (benches/margin.sp) | margin.nm_pct | noise_margin |
| margin_latch (benches/margin_latch.sp) | margin_latch.nm_pct | noise_margin_latch (the project's own, at the noise_margin row's limit) |
| levels (benches/levels.sp) | levels.zero_headroom_mv, levels.one_headroom_mv | zero_level_mismatch |
| bias (benches/bias.sp, figures by benches/bias_figures.py) | bias.swing_error_pct, bias.startup_ns, bias.overshoot_pct | bias_swing, bias_startup, bias_overshoot |

The margin bench drives one buffer at the highest 0 and then at the lowest 1, and sweeps a second buffer up and down across one and a half swings below VDD. It sweeps pfscl_xor2_1 over the same range, on A in one copy and on B in another, with the other input held at 0 and then at 1 by a third buffer. V_IL and V_IH are the least and greatest inputs at which the magnitude of the slope reaches 1, because the XOR inverts while its other input is 1. The highest 0 and the lowest 1 are taken over what the driving buffer delivers and what the XOR delivers with its inputs at those levels, which the bench reads from the XOR's sweeps. Each cell's margin is the lesser of its V_IL less that 0 and that 1 less its V_IH, and nm_pct is the least over both cells, so the levels close on real outputs. The buffer's figures keep their names (vil, vih, vol, voh), the XOR's and the worst over both cells carry the prefixes xor_ and worst_, and buf_nm_pct and xor_nm_pct give each cell's margin. A sweep in which a cell never reaches unity gain stops the run with an error. A DC level does not depend on the PFSCL inputs that a cell drives, so the bench loads no output. Run it while you design with `signoff sim signoff/core.toml margin`, which takes 19 s (slow_1p08V_125C) to 172 s (slow_1p08V_m40C) of ngspice time a corner on the extracted netlists, against 3 to 21 s for the buffer alone.

The margin_latch bench sweeps D of pfscl_dlhq_1, open with GATE at the delivered 1, and D of pfscl_dfrq_1 with CLK at the delivered 0 and RESET_B at the delivered 1, where it reads the master's Y inside the cell, in the same way, with the driving buffer's levels on the clock and reset inputs from sources of their own. nm_pct is the lesser side over both cells, against the worse of the buffer's and the cells' own delivered levels. In the margin bench these two cells made the sweeps of the others about four times slower (16 s to 73 s at slow_1p08V_125C on the schematics), so they have a bench and a row of their own at the noise_margin row's limit.

The levels bench holds the margin bench's circuit up to the buffer under test, element for element and with the same options, and stops after its two operating points. It prints the 0 headroom (the highest 0 less the delivered 0) and the 1 headroom (the delivered 1 less the lowest 1). The zero_level_mismatch row samples it 100 times at every corner, which costs two operating points a sample instead of the margin bench's ten sweeps of 600 points. Because both decks list the same devices in the same order up to there, a seeded sample draws the same mismatch in both: at seeds 777001 and 4242, two samples at each corner gave the same 0 headroom in both decks to every printed digit (`signoff sim`, extracted netlists, this bench against the margin bench of commit d4870e8). The margin bench's third buffer and its two XOR copies follow those elements and are left out of the levels bench. With them appended the 0 headroom of the 100 samples at each corner moved by at most 0.54 mV (median 6 uV, within ngspice's tolerance), and the row took about four times as long (21 min 38 s against 5 min 45 s with `signoff sim signoff/core.toml levels -j 4`), which the CI budget cannot hold. Keep the shared element lines and options of the two decks alike when you change either.

The bias bench ramps VDD from 0 to its full value in 1 us, with VBN held at VSS until the ramp starts, so the loop must leave its zero-current state. pfscl_bias drives a fan-out of 32 drive-1 tails: one sumvane_stack, 15 stacks always on VBN, and 16 stacks whose tail gates move from VSS onto VBN at 2.2 us. The deck writes its waveforms to bias_waves.txt in the run folder, and benches/bias_figures.py reads them and prints the figures below. A missing, garbled or short file, time that does not increase, or a step that does not pull VBN down makes the script exit non-zero.

| figure | meaning |
| --- | --- |
| swing_error_pct | the larger in magnitude of replica_error_pct and stack_error_pct, each 100 x (swing / (VDD/3) - 1), averaged over the 50 ns before the step |
| startup_ns | from the end of the ramp until the replica's swing stays within 5% of its settled value, or the whole 1190 ns window if it never settles or settles under half a swing |
| overshoot_pct | highest VBN after its least value after the step, above the final VBN, as a share of the dip, and 0 if VBN never rises past its final value |
| tail_ua, supply_ua, vbn_v | current of the stack (one drive-1 tail), supply current of pfscl_bias, and VBN, before the step |

The replica's output is probed as v(xbias.r). The net R is labelled in the top cell of pfscl_bias, so the probe also reaches it under a layout fault.

`python -m sumvane loop` extracts the drawn pfscl_bias with `signoff extract` (matched against the schematic of the same build, under build/loop/extracted), opens the loop at the gates of the replica's tails in the extracted netlist, and writes the loop gain, unity-gain frequency, phase margin and poles at every corner, at the least and greatest fan-out, to doc/bias_loop.rst. `make views` runs it after the layout step, and it stops the build when the phase margin falls under 60 degrees at any corner and fan-out, or when the extracted netlist is missing or cannot be read.

## Use

On a fresh machine, build the library (installs the package in build/venv, fits the devices, sizes the stages, writes schematics, layouts and LEF, characterises every cell into the Liberty files and writes the Verilog models with their specify delays):

    make library

The stage and bias sizes come from design/sizes.toml, which the mismatch step writes. That step samples the gate and pfscl_bias under mismatch at every corner, and draws and extracts each candidate bias cell whose phase margin it judges. It took 14 min 17 s on 8 cores at commit 6e1b384, with the unit tests running beside it, and does not run in CI. Run it after a change to the design procedure, the kit's models or the bias cell, and commit design/sizes.toml and doc/mismatch.rst, which it writes, with the commit it names:

    make size

The build gives the sizes that the step started from again (the equations, the tail step and the centre window) and stops when they differ from those in design/sizes.toml, so a change that moves them needs `make size` again.

Run the tests, rebuild every view from source, draw and check the two-stage test cell, and sign the core stage off:

    make check

`make test` prints one line per test and lists the slowest at the end.

The build (`make views`, which runs `python -m sumvane all`) writes every generated view under build/views, at the same path as its committed copy, and leaves the committed copies as they are. Sign-off compares each committed view with its built copy in the rebuilt check, and any difference fails it.

| committed view | built copy |
| --- | --- |
| cells/CELL.spice | build/views/cells/CELL.spice |
| verilog/CELL.v | build/views/verilog/CELL.v |
| lef/sumvane_pfscl.lef | build/views/lef/sumvane_pfscl.lef |
| doc/devices.rst, doc/design.rst | build/views/doc/devices.rst, build/views/doc/design.rst |
| benches/bias_loads.spice | build/views/benches/bias_loads.spice |
| doc/bias_loop.rst | build/views/doc/bias_loop.rst |
| lib/sumvane_pfscl_CORNER.lib, for typ_1p20V_25C and slow_1p08V_125C | build/views/lib/sumvane_pfscl_CORNER.lib |

After a change that moves a view, refresh the committed views and commit them with the change:

    make commit-views

This rebuilds the library and copies build/views over the committed views. If you have just run `make views`, `python -m sumvane commit` does the copy alone. The copy stops before it writes anything if a built view is missing. GDS, Magic and extraction output stay under build/.

A new generated view is one line in `GENERATED` (sumvane/views.py), and it needs a [[rebuilt]] entry at the end of signoff/core.toml. tests/test_views.py fails while either is missing.

## Planted faults

Each patch under tests/faults is a deliberate test bug. `signoff run` applies it to a copy of the project through a [[fault]] entry at the end of signoff/core.toml. There it runs the named test, which passes on a clean copy, and the test must fail with the patch applied.

| fault | the patch | the test that must fail |
| --- | --- | --- |
| loop_report_rows | the loop report fills both fan-out tables from the first fan-out and swaps two columns | tests/test_loop.py::test_report_has_one_table_per_fanout |
| header_one_corner | the model lines load the slow section at 125 C at every corner | tests/test_kit.py::test_load_operating_point |
| load_point_order | the device fit's load points start with the 0.15/0.45 um load, so R_Pmin is not the least load's | tests/test_devices.py::test_fitted_load_against_ngspice |
| refusal_sigma_scale | the refusal of a mismatch ladder with no passing step prints its sigma bound with a factor of 1e6 in place of 1e3 | tests/test_mismatch.py::test_search_refusal_gives_its_figures_in_volts_and_millivolts |
| agreement_percent | the mismatch page prints the limit of agreement of the two bias shares without its factor of 100 | tests/test_mismatch.py::test_share_section_states_the_agreement_in_percent |
| slowest_side_state | the characteriser writes the quickest side state of a plain arc in place of the slowest | tests/test_characterise.py::test_plain_arc_takes_the_slowest_side_state |
| router_jogs | the Metal2 router judges only the tracks for clashes, not the jogs from a via up to its track | tests/test_metal2.py::test_jog_through_a_track_is_a_clash |

The two faults of the specification are planted in the topologies, and each build redraws the cell and its schematic in the copy, so that logic of the cell must fail there:

| fault | patch | must fail |
| --- | --- | --- |
| latch_feedback | the storage switch M5 of the plain latch stage takes its gate from its own drain, which cuts the storage pair's feedback | logic of pfscl_dlhq_1 |
| reset_tied | the clear switches of the master and the slave take their gates from their stage's ST node, so they never conduct | logic of pfscl_dfrq_1 |

## Layout of the repository

| path | content |
| --- | --- |
| sumvane/cells/ | one module per cell topology (buf.py, xor2.py, dlhq.py, dfrq.py), the stage kinds (stages.py), devices and stages (topology.py), cells described in TOML (description.py), and the registry (`__init__.py`) |
| sumvane/design/ | the design procedure: equations 32 to 37 (equations.py), one module per sizing step (tail.py, centre.py, mismatch.py, loads.py), the transfer measurement (transfer.py), the procedure (procedure.py), the committed sizes (sizes.py), and the report (report.py, with its text in templates/) |
| sumvane/layout/ | the row template and kit rules (template.py), transistor strips (strip.py), the fundamental stage (stage.py), stages of more than one input (gates.py), latch stages (latch.py), Metal2 between stages (metal2.py), the steps that draw a cell (cell.py), the Magic script and run (drawing.py, magic.py), LEF (lef.py), the bias cell (bias.py), layers added to its GDS (gds.py), KLayout in batch (klayout.py) and the wells of kit neighbours (neighbours.py) |
| sumvane/devices.py | device fit at every corner |
| sumvane/bias.py | the loads of the bias bench |
| sumvane/loop.py, sumvane/extract.py | loop gain of pfscl_bias, and the extraction of a drawn cell by `signoff extract` |
| sumvane/characterise/ | the characteriser: arcs from the function (logic.py), table indices and run lengths (tables.py), decks (decks.py), measurement (measure.py), jobs and workers (run.py), the Liberty writer and reader (liberty.py, library.py) |
| sumvane/verilog.py, sumvane/views.py, sumvane/cli.py | Verilog models with specify delays from the Liberty file, generated views, the command line |
| benches/ | sign-off benches (margin.sp, margin_latch.sp, levels.sp, bias.sp), the bias bench's figure script and its generated loads, the latch's storage-node capacitance deck (latch_node.sp, make latch-node), and the script that times a path of seven cells in ngspice and OpenSTA (path_sta.py, make path-sta) |
| cells/ | schematics, written from the topology |
| lef/, lib/, verilog/ | committed views |
| signoff/ | sign-off configurations (core.toml, and two_buffers.toml for the test cell), limits and the pending list |
| tests/ | unit tests; tests/cases holds own inputs (the two-buffer description, the reference geometry of pfscl_buf_1 and its writer), tests/faults planted faults, and tests/rst_tables.py reads the tables of the generated pages back |
| design/ | the stage and bias sizes that make size writes (sizes.toml) |
| doc/ | device fit, design report, mismatch step, bias design note and loop gain, pfscl_xor2_1, the latch and flip-flop, characterisation, review table and CI budget |
