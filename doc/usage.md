# Usage

The primitive checker (checks/primitives.py, `make check-primitives`) holds our own layout rules for HBT arrays, which the kit's decks do not check: a closed, contacted guard ring under pSD around every array, on the dummies' net, a dummy at both ends of every row, each junction's centroid within half a pitch of its group's centre, and a junction with a single unit in its group within half a pitch of that centre. checks/cells.toml names every built cell with the number of HBT arrays it holds, and may split an array's rows into common-centroid groups. A group may name its junctions by collector net (`junctions = {REF = "BREF"}`), and must then hold exactly those. The checker fails on a GDS that is missing or unreadable, a cell that the table does not name, and a missing marker layer. Its last line is PRIMITIVES PASS or PRIMITIVES FAIL.

`make views` copies the netlists and LEF into views/ after a deliberate change. `$PYTHON_EXE scripts/layout_picture.py build/loop_core/loop_core.gds doc/loop_core.png` redraws the README's picture.

A block is described in blocks/NAME.toml and built by `panloop block blocks/NAME.toml --out build/NAME`. A description with an array or a mirror pair gives a GDS, a netlist and a LEF. An array's rows are one group (`rows`) or a stack of named groups (`[[array.group]]`, each junction naming its group). An array also gives NAME.wiring_typical.spice and NAME.wiring_high.spice, its netlist with every unit terminal on a node of its own and the resistance of the drawn tracks, jogs, spines and vias between, at the typical and high-end values of the kit's Magic extraction deck. `panloop wiring blocks/loop_core.toml --from Y_1_E --to N3 [--values high]` prints the resistance between two nodes of that network. A description that lists devices (junctions, MOS, resistors and capacitors) gives its netlist only, and `junction_array = "loop_core"` takes every junction from that array, whose netlist the cell then instantiates as XARRAY. A `[trim]` table adds the gain trim (PTAT core, DAC and Rt), which `panloop::trim::generate` builds from its bits, step, core ratio and Rt size; a junction array must hold the trim's core junctions exactly as generated.

A `[layout]` table draws the schematic's devices as test cells beside its netlist, in the same folder. Its `band` is the width every row must fit. Each `[[layout.row]]` names a MOS row and its islands, lists of devices that share diffusion, and every MOS device must sit in exactly one island. `[layout.resistors]` gives the resistor row with its longest segment and the order of every resistor, and a resistor's `segments` in the schematic must match the segments the row draws. `mim` names the cell that holds every capacitor. The rows are routed to Metal4 pins, and NAME.rows.txt lists each row's tracks and the band lines it needed. `make floorplan` plans the stack from the built sizes (scripts/floorplan.py) and draws it and each row into doc/floorplan/.

`panloop analyse blocks/squaring_reciprocal.toml --corner ss_hot --ix 20u --iy 2u` prints the transfer error that the hand analysis predicts at one point, term by term, from the kit's npn13G2 card. `--offset` sets VREFA above VREFB, as the trim does away from the mid code. `make test` also runs scripts/hand_analysis.py, which holds these predictions against ngspice at fixed points of the cell, each with the trim offset of its own run, and of ideally forced loops (tests/cases/hand_analysis/, where early_loop.py writes early_loop.inc), and fails unless every term can be caught doubled and with its sign swapped at one point at least (doc/squaring_reciprocal.md, Hand analysis of the transfer error).

`make margins` runs scripts/loop_margin.py, which measures the phase margin of each feedback loop of the squaring-reciprocal schematic with Tian's probe at the four extremes of Ix and Iy and the five corners, against a target of 60 degrees. CI runs it after the tests. `python3 scripts/loop_margin.py --corners ss_hot --points 2,20 --loops n3` reruns one point, and `--netlist` takes an extracted netlist instead of the schematic. Each run writes results.csv into its folder (`--out`, build/loop_margin by default). `make margins-extracted` extracts loop_core with `signoff extract` and runs the same points with the extracted array in place of loop_core's schematic (`--array build/extracted/loop_core.spice`). It prints each margin's change against build/loop_margin/results.csv (`--against`) and lists the points that lost more than 5 degrees. CI runs it after `make margins`.

When the cell's netlist instantiates loop_core (XARRAY), the scripts and the bench helpers read loop_core's netlist beside it, build/loop_core/loop_core.spice for the built cell and views/loop_core.spice for the committed one, and place its subcircuit ahead of the cell's. signoff adds loop_core from its own cell entry, so the cell's file must not define it.

`make wiring-transfer` runs scripts/wiring_transfer.py, which walks the cell to (2, 20) uA and (20, 2) uA with loop_core's schematic and again with its wiring network, at tt with typical values and at ss_cold with high-end values, and prints the change in the transfer error against the plan's 0.35 % budget for emitter wiring. It fails only when a run fails. scripts/wire_resistance.py is a second extraction of one net's resistance with KLayout's own pex module (klayout.pex), from a unit's emitter Metal2 to the net's label, and its tests hold the library's network against it on the built array. scripts/coupling.py sums the capacitance between pairs of nets of an extracted netlist. CI runs the wiring script after the margins.

The benches of the squaring-reciprocal cell are ngspice decks under benches/squaring_reciprocal/, run by `signoff run` on every corner. Each deck writes its waveforms with wrdata, and benches/squaring_reciprocal/measure.py turns them into figures after the run. step.sp is written by benches/squaring_reciprocal/step_deck.py from its list of steps (`make step-deck`), and transfer.sp by benches/squaring_reciprocal/transfer_deck.py, which lists the VCE of every junction of the committed netlist (`make transfer-deck`). transfer_deck.py also writes the grid tables of mismatch.sp. `make test` fails when a committed deck differs from what its script writes. mismatch.sp runs one Monte Carlo sample a run: it searches the trim code at Ix = 5 uA, Iy = 10 uA, measures Iz at 10/10 uA, and walks the transfer grid at -40 C, 125 C and 27 C with the same code, printing beside the row's figure how far the input mirrors' gain and the cell's own error move from the search point. The fixture's input mirrors, one for IX and IXB and one for IY, are the recommended input circuit of the datasheet. Every deck holds TRIMOFF low except where it runs the trim-off state (supply, startup and the trim characterisation). A startup run whose Iz never settles prints the bench's window, 30 us, as the locked row asks. `python3 scripts/mismatch_split.py RUN_FOLDER...` reruns samples from a signoff run folder with each group's mismatch scaled to zero, every device keeping its own random draw, and prints the drift by source. `make trim` runs scripts/trim_characterise.py, which walks all 64 codes at the five corners and at tt cold and hot, and fails on a range under 0.30 in ln Iz, a non-monotonic code, a mid-code shift over 0.5 %, a trim-off shift over 0.1 % or a step more than 10 % from the designed ln N / (32 k); CI runs it after the margins. `make trim-mismatch` walks codes 24 to 40 on the 40 samples of the mismatch row and prints each step in designed steps. To run one bench while designing, use `signoff sim signoff/squaring_reciprocal.toml transfer --schematic`.
