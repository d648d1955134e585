# ebrix

ebrix is a QA kit for standard-cell libraries, written in Python on gdstk and the
klayout module. It is proved on ebrix_sc7t, a dense 7-track SKY130 library that
ebrix draws itself (cell height 2.38 um, site `ebrix_sc7t_site` 0.46 x 2.38 um),
and on a study of transparent-mode flip-flops. The plan is the architecture
document; the design review's findings DR1 to DR12 and SR1 to SR3 are answered in
doc/design_review.rst.

## Set-up on a fresh machine

    make          # sets up .venv (gdstk, klayout, pytest from PyPI) and draws ebrix_sc7t
    make test     # the same build, then pytest, then signoff run signoff/ebrix_sc7t.toml

`make test` fails when signoff's last line is SIGNOFF FAIL or SIGNOFF ERROR.
`make lef` rewrites the committed LEF in lib/lef/ after a layout change.
`make liberty` (not part of `make test`) extracts the cells, characterises them in
ngspice at every corner and rewrites lib/lib/ebrix_sc7t__CORNER.lib; `JOBS=N` sets
its worker processes. A pytest case fails when a drawn cell or its schematic no
longer matches the stamp in the Liberty header, so run it after a layout change.

## Tools the project needs

- `signoff`, the sign-off command (`signoff help`). It judges what the project
  builds: DRC and LVS in Magic, netgen and KLayout, extraction, LEF, originality,
  abutment and the specification's rows. Only a last line of **SIGNOFF PASS** is
  signed off. SIGNOFF OPEN means that everything that fails is listed in
  signoff/pending, the one list of what is not met; no release is cut while it
  holds a row.
- Magic, netgen, KLayout and ngspice (signoff calls them), and the SKY130 kit
  under `$PDK_ROOT` (sky130A).
- Python 3.11 with venv; make.

## What is built

| cell | sites | devices | views |
| --- | --- | --- | --- |
| ebrix_sc7t__inv_1 | 3 | N 0.52/0.15 nfet_01v8, P 0.79/0.15 pfet_01v8_hvt | GDS, LEF, SPICE, Verilog, Liberty |
| ebrix_sc7t__tap_1 | 1 | none: N tap to VPWR, P tap to VGND | GDS, LEF, SPICE, Verilog, Liberty |

`ebrix draw OUT_DIR` writes OUT_DIR/gds/CELL.gds, OUT_DIR/lef/CELL.lef and
OUT_DIR/techlef/ebrix_sc7t.tlef. lib/spice holds the schematics, written apart
from the layout; lib/verilog the models; lib/lef the LEF that `ebrix draw`
writes (committed; signoff's rebuilt check compares it with a fresh one).
GDS is drawn into lib/gds by `make` and never committed.

## Layout

    src/ebrix/tech/sky130.py      rule table (kit rule values with their names), template, vertical stack
    src/ebrix/draw/               primitives, template, LEF writer, size and edge checks
    src/ebrix/cells/              one generator per cell
    src/ebrix/spice/              the ngspice session
    src/ebrix/char/               the characteriser and the Liberty writer
    lib/                          spice/ verilog/ lef/ techlef/ lib/ (gds/ drawn)
    signoff/                      ebrix_sc7t.toml, ebrix_sc7t.limits.toml (locked copy), pending
    tests/                        pytest
    doc/                          library.md (datasheet), design_review.rst (the review table)
