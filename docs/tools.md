# Tools and kit

The committed views (lib/) were made with these. `.ci/run` checks them with `tclsh scripts/versions.tcl`
before the tests and stops on any difference: views made with another tool or kit are remade
(`make update`) and this page is changed with them, in one commit.

| tool | version | asked with |
|---|---|---|
| magic | 8.3.629 | `magic --version` |
| netgen | 1.5.321 | `netgen -batch` |
| ngspice | 45 | `ngspice --version` |
| klayout | 0.30.8 | `klayout -v` |
| klayout-python | 0.30.12 | `$PYTHON_EXE: klayout.__version__` |
| openroad | 26Q2 | `openroad -version` |
| sta | 3.1.0 | `sta -version` |
| iverilog | 13.0 | `iverilog -V` |
| tclsh | 8.6.16 | `info patchlevel` |
| make | 4.4.1 | `make --version` |

The kit, ihp-sg13g2 under `$PDK_ROOT` (the first entry of its CHANGELOG.md: "[Unreleased] - 2024-10-14"):
every file the flow reads (tech/kit.tcl), by the first 16 hex digits of its sha256.

| file | sha256 | path |
|---|---|---|
| kit magicrc | e6bed4232a25ade9 | libs.tech/magic/ihp-sg13g2.magicrc |
| kit drc | 408e77b788a9baa2 | libs.tech/klayout/tech/drc/run_drc.py |
| kit lvs | 1962fea8dcd8a96b | libs.tech/klayout/tech/lvs/run_lvs.py |
| kit spiceinit | 56ec1880a943fa48 | libs.tech/ngspice/.spiceinit |
| kit mosmodels | 03d505847c880d23 | libs.tech/ngspice/models/cornerMOSlv.lib |
| kit netgen | 9981101e0bbe9d8f | libs.tech/netgen/ihp-sg13g2_setup.tcl |
| kit techlef | a12fecdead5721dc | libs.ref/sg13g2_stdcell/lef/sg13g2_tech.lef |
| kit lefdefmap | 7a359ddacd8f4517 | libs.tech/klayout/tech/sg13g2.map |
| kit sclef | c9bbc02d0c2cba3b | libs.ref/sg13g2_stdcell/lef/sg13g2_stdcell.lef |
| kit scgds | 6ee92931ad70eeb8 | libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds |
| kit sclib_typ | 7677a8918689f452 | libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib |
| kit sccdl | 6f629dc6b0d21df8 | libs.ref/sg13g2_stdcell/cdl/sg13g2_stdcell.cdl |
