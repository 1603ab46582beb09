# ciopadslice

IHP SG13G2 high-speed input cells for an optical-link receiver

## 1 Description

ciopadslice is a library of input cells for the IHP SG13G2 process. This release contains low-capacitance ESD dual diodes in four metal styles, an RC-triggered rail clamp, an input termination, a bias cell, a CML input stage built on the npn13G2 transistor and a CML-to-CMOS converter, with the row end cap and fillers that place them in a routed block. The dual-diode styles follow the paper "RF/High-Speed I/O ESD Protection: Co-optimizing Strategy Between BEOL Capacitance and HBM Immunity in Advanced CMOS Process", and each trades the capacitance of the metal stack above the diodes against HBM robustness.

The bond pad (pad_rx) and the demonstrator inputs (rx_demo_a and rx_demo_d) are planned and not drawn yet. They stand in signoff/pending until they are built.

The cells in this release are listed below.

| Cell       | Function                                |
|------------|-----------------------------------------|
| esd_dual_a | ESD dual diode, full metal stripes (style A) |
| esd_dual_b | ESD dual diode, Metal1 to Metal4 cut into aligned pieces (style B) |
| esd_dual_c | ESD dual diode, cut pieces with the rail pieces shifted (style C) |
| esd_dual_d | ESD dual diode, tapered upper cathodes (style D) |
| clamp_rc   | Pad-side rail clamp, 1 mm lv NMOS with a 0.1 us detector and a 2 us on-timer |
| rx_term    | Slice row cell, 2 x 50 ohm rppd termination from INP and INN to VCM |
| rx_cml_in  | Slice row cell, npn13G2 CML input pair with rppd loads and a replica-biased NMOS tail |
| cml2cmos   | Slice row cell, two NMOS-pair OTAs and an inverter chain from rx_cml_in's outputs to a full-swing Y |
| bias_mirror | Slice row cell, VCM and VBN from a 50 uA reference |
| rx_endcap  | Slice row end cap, ends the bias tracks, MIM on VCM and NMOS gate on VBN |
| rx_fill_1, _2, _4, _8 | Slice row fillers |

The slice cells share one row template (doc/slice_template.rst) and are proven in the routed block rx_block (block/).

## 2 Build and Test

Two commands set up and run everything on a fresh machine. They are run from the repository root.

| Command     | Action                                                                       |
|-------------|------------------------------------------------------------------------------|
| `make`      | Installs what is missing (`tools/install.sh`), then builds the SPICE, GDS and LEF views, the klayout-pex netlists, the Liberty of the slice cells and the routed block |
| `make test` | Runs `make`, then side by side the tests, the kit's KLayout LVS, the layer check, the npn13G2 device check, the wide-line space check and `signoff run` on signoff/pad.toml and signoff/slice.toml, and then `make power` and `make wide-rows` |

Views are written to build/ and are never committed. Magic's resistance extraction fails on the diode cells, so `make pex` writes their netlists with resistance and capacitance by klayout-pex (tools/kpex.sh), and signoff signs off those netlists. clamp_rc holds MOS devices, which Magic's resistance extraction handles, so it is signed off on Magic's own netlist with resistance. The klayout-pex runs, the characterisation and the block run side by side, with a job count from the machine's cores (`JOBS`), and so do the parts of `make test` (tools/side_by_side.sh), each printed whole and in order. `make lib` writes the Liberty of the slice cells without logic from their LEF, adds the standing power of bias_mirror from an ngspice operating point and characterises rx_cml_in and cml2cmos in ngspice on the netlists that `signoff extract` writes (char/). `make power` compares the Liberty power of rx_cml_in, cml2cmos and bias_mirror with the supply currents that the benches of the last slice sign-off printed, and fails when that report is missing. `make block` places and routes the block in OpenROAD and writes its GDS and picture. `make wide-space` checks the wide-line space rules M1.e, M1.f and M2.e to M5.f (tools/wide_space.drc) on every cell and on the routed block, and `make wide-rows` on the rows of cell pairs that the last slice sign-off laid out for its abutment check (section 6). `make lef-commit` copies the built LEF abstracts, Liberty and generated Verilog into lef/, lib/ and verilog/. CI runs `.ci/run`, which calls the same targets under a one-hour limit and prints the pending list at the end.

## 3 Tools

The following tools are required. The installer stops with the name of any tool or kit file that is missing.

| Tool          | Version         | Source                                                        |
|---------------|-----------------|---------------------------------------------------------------|
| Magic         | 8.3             | Machine image                                                 |
| netgen        | 1.5             | Machine image                                                 |
| xschem        | 3.4             | Machine image                                                 |
| ngspice       | 45              | Machine image                                                 |
| KLayout       | 0.30            | Machine image, kit's run_lvs.py under `$PYTHON_EXE`           |
| OpenROAD      | 26Q2            | Machine image, with TritonRoute                               |
| tclsh         | 8.6 with tcllib | Debian packages tcl and tcllib                                |
| klayout-pex   | 0.6.12          | PyPI, in a Python 3.12 venv made by the installer             |
| signoff       | machine's own   | Machine image, the sign-off command                           |

xschem 3.4 is the release the project was specified against. The machine has 3.4.7, which is used.

The installer reads the variables below from the environment.

| Variable     | Default                                   |
|--------------|-------------------------------------------|
| `PDK_ROOT`   | /opt/pdk (the kit is `$PDK_ROOT/ihp-sg13g2`) |
| `PYTHON_EXE` | /opt/eda/bin/python3                      |
| `KPEX_VENV`  | `$HOME/.local/share/ciopadslice/kpex`     |

The installer also makes `$HOME/.xschem`, because parallel xschem batch runs can exit without a netlist when that folder is missing.

## 4 Sign-off

A cell is signed off only when the last line printed by `signoff run` on its configuration (signoff/pad.toml for the pad-side cells, signoff/slice.toml for the slice cells and the routed block) is `SIGNOFF PASS`. A last line of `SIGNOFF OPEN` means that every remaining failure is on the pending list in signoff/pending. Any other ending is a failure.

The BEOL capacitance study is the bench beol of signoff/pad.toml, with its AC comparison against the kit's ESD pair in the bench beol_ac, so it runs inside `signoff run` and nowhere else. In the signoff run of the present drawing it gave a PAD wiring capacitance of 359.1 fF for esd_dual_a and 137.0 fF for esd_dual_d (doc/beol_study.rst). The current-spreading study is the bench tlp in the same way (doc/current_spreading.rst). The rail clamp's 2 kV HBM, power-up and step runs are the bench clamp of signoff/pad.toml (study/clamp_bench.tcl), and the kit's own supply clamp runs on the same benches as the anchor kit_clamp, with stretch rows only (doc/clamp_rc.rst). The maximum PRBS7 rate of rx_cml_in and of the chain through cml2cmos is the bench rate of signoff/slice.toml (study/rate_bench.tcl, read by study/eye.tcl), and the receiver table is doc/receiver.rst, with the kit's sg13g2_buf_2 and sg13g2_IOPadIn beside it as anchors in the stretch rows of the benches kit_anchor and iopadin.

## 5 Repository Layout

The repository is organized as follows.

| Folder          | Contents                                               |
|-----------------|--------------------------------------------------------|
| xschem/         | Schematics and symbols                                 |
| magic/          | Magic Tcl layout scripts, one per cell, and the LEF script |
| magic/lib/      | Magic Tcl procedures shared by the layout scripts      |
| lef/            | Committed LEF abstracts and the slice site             |
| lib/            | Committed Liberty of the slice cells                   |
| verilog/        | Verilog models of rx_cml_in and cml2cmos, and empty modules without ports of rx_term, rx_endcap and the fillers. bias_mirror has none, so the block's Verilog (block/rx_block.v) does not elaborate with these views. |
| char/           | Characteriser and Liberty and Verilog writers          |
| klayout/        | KLayout generator of the npn13G2 devices               |
| benches/        | ngspice decks of the slice benches                     |
| block/          | Verilog and OpenROAD and KLayout scripts of the routed block |
| signoff/        | Sign-off configurations (pad.toml, slice.toml) and the pending list |
| study/          | BEOL capacitance and current-spreading studies, the clamp and receiver benches, and their readers |
| tools/          | Installer and build and check scripts                  |
| tests/          | Tcl test suite (all.tcl)                               |
| tests/cases/    | Test inputs written for this project                   |
| tests/fixtures/ | Test inputs taken from elsewhere                       |
| tests/faults/   | Deliberate test bug patches, planted by signoff in a copy |
| doc/            | Datasheets (esd_dual.rst, clamp_rc.rst, slice_template.rst, rx_cml_in.rst, cml2cmos.rst, bias_mirror.rst), receiver table (receiver.rst), BEOL capacitance study (beol_study.rst), current-spreading study (current_spreading.rst) and review table (design_review.rst) |

## 6 Known Issues

The kit's KLayout deck checks the wide-line space rules M1.e, M1.f and M2.e to M5.f against the wide part of the same metal with shielding on. The edge of that wide part then hides every neighbour, so the deck, and `signoff run` with it, reports no violation of these rules. tools/wide_space.drc runs the same rules with the kit's values and without shielding, and `make test` fails on any violation. In the runs of the landing of the wide-line spaces every cell, the routed block and the pair rows of the slice sign-off passed it. The pair rows are read from signoff's build folder (build/signoff/slice/abutment/placed.gds), so `make wide-rows` needs a slice sign-off before it.
