# rove-sense

rove-sense is a built-in current sensor (BICS) for quiescent-current (IDDQ) screening of embedded SRAM on SKY130, and the Python library of gdstk layout generators that draws it. The sensor sits in the ground return of the array, opens a bypass switch in a quiescent window and raises FLAG when the array draws more than the trip current set by a 6-bit DAC. The plan and its budgets are in the project's architecture notes; the design review table is doc/design_review.rst.

Release 0.1 holds the device generators (mosfet, resistor, guard ring) and the matched structures (ratioed mirror, common-centroid pair, unit-source array), each of which returns its layout, its pins and its SPICE subcircuit from one call, seventeen cells at the sizes of the plan, six cells at the edges of what the generators accept, and the layout check that finds a matched structure without its guard ring or dummy ring. doc/primitives.rst describes them, and doc/mirror.rst the mirror bench.

Release 0.2 adds the 6-bit reference DAC with a reference of 16 units at IREF 2.0 uA: its sizing code (`python3 -m rove_sense.sizing.dac`), which also chooses the reference's count, its netlist netlist/dac.spice, a generator of static CMOS gates, routing helpers, and the DAC laid out whole from the generators: the decoder, the core with its unit array, cascodes and steering pairs, and the two as one cell. Its linearity, noise, decode, supply and logic benches run on the extracted netlists. doc/dac.rst and doc/logic.rst describe them.

Release 0.3 adds the sensor at transistor level: its netlist netlist/sensor.spice with the DAC as it is, one follower and a comparator whose offset is stored on a hold capacitor in every bypass phase, the sizing code of its sense length, comparator pair, follower sink and hold capacitor (`python3 -m rove_sense.sizing.sensor`), and its trip, detect, clock, clamp, burst, noise, trnoise, supply and CODE-setup benches on the schematic at four corners and over 30 samples. Its characterisation runs outside CI with the same benches: the trip against code over mismatch, the flag time against the capacitance on VGND (bench `flag_cap`), draws of 300 samples, and the crossings of signoff/sensor_crossings.toml, with the readers `python3 -m rove_sense.figures.trip_sweep`, `flag_cap` and `draws`. doc/sensor.rst describes them and holds the datasheet's table.

## Commands

```
make          # builds every layout (build/gds/) and SPICE netlist (build/spice/)
make check    # unit tests, the layout check, signoff run on each configuration, then the open items
```

Both commands need the tools of the machine image: Python 3.11 with gdstk, klayout and numpy (`pip install -e ".[test]"` adds pytest), Magic, Netgen, KLayout, ngspice, the SKY130 kit under `$PDK_ROOT`, and `signoff`. `.ci/run` checks for them, installs the Python packages and runs both commands. When the `python3` on PATH lacks the Python packages, `make` makes a local virtual environment in `.venv` and installs them there.

## Sign-off

The project's sign-off is the `signoff` command, which the project needs and does not contain. It runs the kit's DRC in KLayout and in Magic's full rules, LVS with Magic and Netgen, and extraction, and holds every figure against the locked specification in signoff/*.limits.toml. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, the one list of unmet figures, which `make check` prints.

| configuration | cells | state |
| --- | --- | --- |
| signoff/primitives.toml | sense_unit, bypass_slice, follower, comparator_input, dac_unit, bitcell_pull_down, bitcell_pass_gate, bitcell_pull_up, poly_resistor, follower_sink, comparator_tail, sink_mirror, tail_mirror, sense_replica, comparator_pair, follower_pair, dac_array, six limit_ cells, eight logic_ gates and the abutment row logic_row | drc, lvs, pex, the mirror and logic benches and four planted faults |
| signoff/dac.toml | dac_decoder, dac_core and dac | drc, lvs and pex of the three, every row on the extracted netlists at four corners and over 30 samples where it carries them, and the planted fault of one unary source doubled; SIGNOFF PASS |
| signoff/sensor.toml | sensor (schematic only) | every row on the schematic at four corners and over 30 samples where it carries them, and the planted fault of the sense width doubled; every row but the supply over mismatch, the flag time at code 8 at slow_cold and code 4 at slow_hot, and the noise at code 8 at the ss, -40 C, 1.32 V crossing, which fail there, is met on the schematic, and every row waits on the pending list for the layout |
| tile | | not built yet |

## Studies

Study decks in benches/studies/ answer design questions before a block is built. `make studies` (or `python3 -m rove_sense.sizing.studies DECK --corner NAME`) runs each at the four locked corners in its own folder under build/studies/, one ngspice thread each, and prints its figures. A deck that ngspice rejects, or a measure that fails, stops the run with an error. The design review table and doc/ name the study behind each figure they give.

## Library

The package is grouped by job.

| folder | contents |
| --- | --- |
| rove_sense/kernel | cells, geometry, the kit's rules, devices, taps, routing helpers, the netlist reader |
| rove_sense/generators | mosfet, resistor, guard ring, matched structures, logic gates |
| rove_sense/blocks | the assembled blocks: the DAC and its decoder |
| rove_sense/sizing | the sizing code of the DAC and of the sensor, the sizing of the trnoise bench's sources, and the runner of study decks |
| rove_sense/figures | the readers of bench records and the layout check |

`rove_sense/build.py` writes every cell that `rove_sense/catalogue.py` lists.

```python
from rove_sense.generators.mosfet import mosfet
from rove_sense.generators.guard_ring import guard_ring

cell = guard_ring(mosfet("nfet_01v8_lvt", 4, 5, body="none"), "p", name="sink")
cell.write("build/gds", "build/spice")
```

| generator | devices | ports |
| --- | --- | --- |
| `mosfet(kind, w, l, fingers)` | nfet_01v8, pfet_01v8, nfet_01v8_lvt, pfet_01v8_lvt, nfet_03v3_nvt | D G S B |
| `resistor(length)` | res_high_po_0p35, in its own p+ guard ring | R0 R1 B |
| `guard_ring(cell, well)` | closed p+ ring (well "p") or n+ ring in an n-well (well "n") | the cell's ports and the ring's net |
| `ratioed_mirror(kind, w, l, ratio)` | 1:ratio mirror of unit devices in one row, dummies, guard ring | IN OUT S B (IN OUT G S B without the diode) |
| `common_centroid_pair(kind, w, l, units, common)` | two devices in ABBA order, dummies, guard ring | DA DB GA GB S B, or SA SB GA GB D B |
| `unit_source_array(kind, w, l, assignment, exits)` | unit sources on a grid with a full ring of dummies that are off, buses and risers to each output, a well tap across the middle of a tall array, guard ring, and the nets in exits out through the bottom on metal 2 | the outputs, G S B |
| `gate(function, drive, driver)` | static inv, nand2 or nor2 of nfet_01v8_lvt and pfet_01v8_lvt (PMOS L 1 um, or 0.5 um for a driver), fixed height, own taps | A (B) Y VDD VSS |
| `abutment_row(gates)` | the gates in an order where every ordered pair abuts once | each gate's pins numbered, VDD VSS |
| `dac_decoder()` | the decoder subcircuit of netlist/dac.spice, its gates in one row under a routing channel | the subcircuit's ports, on metal 2 at the top |
| `dac_core()`, `dac_block()` | the DAC's core and the whole DAC, drawn from netlist/dac.spice | the subcircuits' ports, on the block's edges |

For mosfet, W is the total width, split evenly over the fingers. A mirror's w is one unit's width and a pair's w one device's, drawn as two fingers a unit. Sizes are in um on the 5 nm grid. The generators refuse a pfet_01v8_lvt shorter than 0.35 um, an nfet_03v3_nvt outside 0.5 to 0.9 um (its model bins), any size under the kit's minimum, a finger or a ringed device too large for its taps to meet the latch-up rules, a resistor body under 0.51 um, an unknown device and an unknown kit. A gate's drive is its number of fingers, so every gate has the same height. A refused cell writes nothing. The layers and rules are in rove_sense/kits/sky130.toml, each with the rule of the kit's Magic technology file or KLayout deck that it comes from.
