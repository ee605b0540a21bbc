# sg13layout and im2buf

sg13layout is a Python layout library for the IHP SG13G2 1.2 V CMOS devices (sg13_lv_nmos, sg13_lv_pmos). It is built on klayout.db and places the kit's own SG13_dev PCells from plain Python, so no KLayout application is needed. It provides interdigitated, common-centroid and dummy-flanked placement patterns, a track-grid router, differential pairs, load mirrors, ratioed cascoded mirrors, resistors and MIM capacitors, guard rings and a check of those rings.

The library is proved on im2buf, the floating-current IM2-cancelling differential-to-single-ended buffer of a 21 MHz body-channel transmitter, and on dac5, the 5-bit current-steering DAC that sets its floating current. The cells drawn so far are listed below.

| Cell        | Contents                                                        | Configuration          |
|-------------|-----------------------------------------------------------------|------------------------|
| buffer_core | input pair M1, M2 and load mirror M3, M4 with dummies and rings | signoff/im2buf.toml    |
| buffer      | buffer_core with replica bias, 2:1 floating-current sources, output divider, coupling capacitors and gate bias resistors, IREF as an input | signoff/im2buf.toml    |
| dac5        | 5-bit binary-weighted current-steering DAC, 3 uA a step, cascoded unit array, steering switches, drivers and bias from IBIAS | signoff/im2buf.toml    |
| im2buf      | buffer and dac5 side by side, dac5's IOUT on the buffer's IREF and its bias from the buffer's IBDAC output, joined on Metal5 | signoff/im2buf.toml    |
| pair_small  | NMOS pair, 3 um / 0.13 um per device, interdigitated            | signoff/library.toml   |
| pair_large  | NMOS pair, 16 um / 0.5 um per device, two-row common centroid   | signoff/library.toml   |
| pair_w05    | NMOS pair, 2 um / 2 um per device in fingers of 0.5 um, two-row common centroid | signoff/library.toml   |
| pair_w10    | NMOS pair, 8 um / 0.5 um per device in fingers of 1 um, common centroid | signoff/library.toml   |
| load_w05    | PMOS load mirror, 2 um / 1 um per device in fingers of 0.5 um, common centroid | signoff/library.toml   |
| load_w10    | PMOS load mirror, 6 um / 0.5 um per device in fingers of 1 um, interdigitated | signoff/library.toml   |
| mirror_1to1 | cascoded PMOS mirror at 1:1 with its wide-swing cascode bias    | signoff/library.toml   |
| mirror_2to1 | cascoded PMOS mirror at 2:1 with its wide-swing cascode bias    | signoff/library.toml   |
| dac3_array  | binary-weighted cascoded NMOS sinks of 1, 2 and 4 units, 1 um / 5 um a unit, groups on one centroid, ring of dummies | signoff/library.toml   |
| dac5_array  | the same for 1 to 16 units, the unit array of dac5              | signoff/library.toml   |

## 1 Installation

The machine needs Python 3.10 or newer, the IHP SG13G2 kit under `$PDK_ROOT/ihp-sg13g2`, and the tools below on PATH.

| Tool     | Used for                                                 |
|----------|----------------------------------------------------------|
| ngspice  | benches                                                  |
| Magic    | extraction                                               |
| Netgen   | LVS                                                      |
| signoff  | sign-off of every configuration                          |

The first `make` creates a virtual environment of the project's own in build/venv from the `python3` on PATH and installs the package with its test extra into it, which brings in klayout, numpy, psutil and pytest. A distribution's own `python3` (Debian 12 and later, Ubuntu 23.04 and later) refuses pip installs outside such an environment. The environment's bin folder is put first on PATH for every step, so the `python3` of the bench scripts that signoff starts is the same interpreter. `make PYTHON=/path/to/python` installs into that interpreter instead. psutil is listed because the kit's PCell library imports it and prints "Warning: Python package 'psutil' not found!" for each PCell it draws without it.

## 2 Set-up commands

Two commands do all the work on a fresh machine:

    make          # builds every layout, netlist and view under build/
    make test     # unit tests, then `signoff run` on every configuration

`make rings` checks on the GDS of buffer, buffer_core, dac5 and im2buf that every ringed block (the input pair and the load mirror of the buffer, and the eleven blocks of dac5) lies inside a closed, contacted guard ring tied to its supply (VSS for p+, VDD for n+), and `make test` runs it before sign-off. An n+ ring must share its NWell with every PMOS inside it, a p+ ring must hold no gate in NWell, and the ring's tie is traced with p+ and n+ diffusion kept apart, so a butted p+/n+ junction never counts as a tie.

The working point and headroom margins of buffer come from a schematic study configuration, analysis/buffer_headroom.toml, which is run with `signoff sim ... --schematic` and is not a sign-off configuration.

The IM2 null of buffer against IREF comes from a second study configuration, analysis/buffer_null.toml, which runs the two-tone bench on the extracted netlist over an IREF sweep. analysis/null_study.py turns its runs into the plot and tables of doc/twotone.rst and needs matplotlib, which `pip install -e ".[study]"` adds.

The block im2buf has two study configurations of its own. analysis/im2buf_headroom.toml checks the five headroom conditions on its schematic (`--schematic`), and analysis/im2buf_study.toml runs its two-tone transient and its bias point at fixed codes on the extracted block, with wire resistance unless `-D parasitics=c` is given, and analysis/brute_force.py compares its run over all 32 codes with the trim search. analysis/floorplan.py renders a cell of a GDS file to a picture for the datasheets.

A further study configuration, analysis/dac5_dnl_points.toml, runs the earlier form of the dac5 DNL bench, a separate operating point for each code, and analysis/dnl_compare.py compares its DNL run by run with that of the bench dnl (dac5 datasheet, section 3.1).

In the same way analysis/im2buf_op_points.toml runs the earlier form of the im2buf supply bench, and analysis/op_compare.py compares its current at every code run by run with that of the bench op (im2buf datasheet, section 3.1).

Test inputs that the project writes are kept in tests/cases: stand-in subcircuits as SPICE files, and scripts that write the synthetic two-tone records, DAC code sweeps, null-study runs and guard-ring layouts, each runnable on its own with an output folder. Files taken from elsewhere go in tests/fixtures.

`.ci/run` does the same from a clean clone, installing what is missing first (the tools, and python3-venv where `python3 -m venv` cannot run), and prints the pending list at the end. Every step runs in the virtual environment that make creates, which is new in a clean clone, so an install step missing from the Makefile fails CI. Unit tests that fail are kept as listed misses (pytest xfail with the reason), which pytest prints and which do not fail CI.

## 3 Sign-off

The project is signed off by the `signoff` command, which the project needs but does not contain. A configuration is signed off only when the last line of `signoff run` is `SIGNOFF PASS`. `SIGNOFF OPEN` means that every failing item is on the pending list, signoff/pending, which names what is not built or not met yet. The specification's limits are locked in signoff/im2buf.limits.toml.

## 4 Layout

Each cell has a schematic written directly as SPICE (blocks/NAME/NAME.spice, or gallery/NAME.spice for the gallery) and a layout script that calls only the library (blocks/NAME/layout.py, gallery/layout.py), so LVS compares two independent sources. Every port is labelled on metal in the top cell.

| Module     | Contents                                                                                                                               |
|------------|----------------------------------------------------------------------------------------------------------------------------------------|
| tech       | layer numbers and rule values, read from the kit's KLayout files                                                                       |
| devices    | SG13_dev PCell placement (MOS, taps, rppd, rhigh, cmim) with named terminals                                                           |
| arrays     | placement patterns as lists of unit slots, binary-weighted groups on one centroid                                                      |
| route      | Metal1 to Metal5 wires, vias, trunks and straps, checked by net before drawing                                                         |
| primitives | matched arrays, differential pair, load mirror, cascoded mirror, binary-weighted source array, passive blocks, guard ring and assembly |
| views      | port labels                                                                                                                            |
| checks     | the guard-ring check, run as `python3 -m sg13layout.checks rings`, with the well of each ring                                          |
| dnl        | DNL, INL and monotonicity of a DAC code sweep, from end-point LSB                                                                      |
| twotone    | coherent two-tone FFT of a bench record (IM2, IM3, signed IM2, V(D1) peak) and the IM2 null of an IREF sweep                           |
| search     | trim search of the im2buf code, the command of its twotone bench, one ngspice run per code                                             |

A binary-weighted source array (source_array) draws the cascoded unit sinks of a DAC as two arrays of one pattern, sinks and cascodes, each in a ring of dummies. The one-unit group sits at the centre and every other group on pairs of slots point-symmetric about it, so all groups share one centroid, and each group's cascodes drain into a Metal3 column of their own. In an assembly, `stretch` runs the columns of a short block up to the height of its row, so that its nets can join the taller blocks on Metal4. A whole cell's assembly can itself be placed in a larger one (`as_block`), and given a map of the nets it shares there, so that its other nets keep apart from equal names in the cell beside it. im2buf places buffer and dac5 this way and joins them on Metal5.

A matched array joins its sources and drains with Metal2 trunks, one for each net and row. They run across the active where the finger width holds all of them, and below the row otherwise, where the Metal1 stripes are carried down to them, so fingers down to 0.3 um can be drawn (tried from 0.13 um to 10 um long, with one to four fingers per unit). Narrower fingers are refused, because the PCell widens the active at their contacts and the gate contact row would then meet the stripes. Wires are 0.26 um wide unless a net is named wide (`wide`, a map of net to width in um, for a matched array and for an assembly). A wide net gets trunks and columns of that width, set apart at the wide-line space, and cut arrays where a wide trunk crosses a wide column, while its gate trunks stay narrow. The buffer runs VSS and VDD of its core on 2 um and D1 and OUT on 1 um.
