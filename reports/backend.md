# KIRPA layout back ends

A cell's layout source draws on a canvas, and the canvas places every device and contact by the project rule table. A back end turns the canvas into GDS. The gdstk back end writes the canvas's rectangles as they are. The PDKMaster back end has PDKMaster's layout factory for the c4m-pdk-sky130 technology generate each recorded transistor (nfet_01v8, pfet_01v8), diffusion contact column, poly contact, mcon, via and tap at the canvas's coordinates. It draws the other shapes (wires, wells, implants, pins) on that technology's masks and writes the GDS through PDKMaster's KLayout exporter.

## Back end of each cell

| Cell | Built by `make` with | PDKMaster layout |
| --- | --- | --- |
| kirpa_and2_1 | gdstk | clean in Magic and the kit's KLayout manufacturing deck, but it has no npc (licon.15), so the sign-off's LVS finds its poly contacts open, and it draws the taps on the diffusion layer (see Results) |
| kirpa_xor2_1 | gdstk | written by the PDKMaster back end at the starting widths of commit cc90c60, with no npc, as for the AND2; Magic's full DRC counts 8 errors in it and lists no rule for them, and neither that GDS nor the KLayout decks were examined further |
| kirpa_carry_1 | gdstk | written by the PDKMaster back end at the starting widths of commit ec433d0, with no npc, as for the AND2; Magic's full DRC counts 7 errors in it, and neither that GDS nor the KLayout decks were examined further |
| kirpa_sum_1 | gdstk | written by the PDKMaster back end at the starting widths of commit 3ea6129, with no npc, as for the AND2; Magic's full DRC counts 4 errors in it and lists no rule for them, and neither that GDS nor the KLayout decks were examined further |

`make` builds every cell with the gdstk back end. A PDKMaster layout takes over once its GDS carries npc and a tap layer.

## Running the PDKMaster back end

You run it from the repository root with a Python that has PDKMaster 0.12.1, c4m-pdk-sky130 0.2.7 and pdkmaster-io-klayout (the `.venv` that `make` builds has them). It prints each PDKMaster rule value that differs from the project table, and each contact column where PDKMaster places a different number of licons than the canvas. In kirpa_and2_1 both place 59. It stops with a message when a diff, tap, licon, mcon or via shape belongs to no recorded feature, or when an npc shape is not part of a poly contact.

```
python -m kirpa.layout cells/and2 sizes/kirpa_and2_1.toml --backend pdkmaster --gds build/pdkmaster/kirpa_and2_1.gds
python -m kirpa.layout cells/and2 sizes/kirpa_and2_1.toml --backend gdstk --gds build/gds/kirpa_and2_1.gds
```

## Checks run

The KLayout numbers below come from the and2 layout source as it stood at 19:15 UTC on 19 December 2026, built by a venv holding the package versions of `requirements.txt`. Magic's full DRC ran again on both back ends' GDS of commit fbeff62 and found 0 errors in each. Magic's full DRC used this script, run once per GDS as `GDS=FILE magic -dnull -noconsole -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc drc.tcl`.

```
gds read $env(GDS)
load kirpa_and2_1
drc style drc(full)
drc check
drc catchup
puts "DRC COUNT: [drc list count total]"
foreach {why boxes} [drc listall why] { puts "WHY: $why ([llength $boxes])" }
quit -noprompt
```

The kit's KLayout manufacturing deck ran as `klayout -b -r $PDK_ROOT/sky130A/libs.tech/klayout/drc/sky130A_mr.drc -rd input=FILE -rd top_cell=kirpa_and2_1 -rd report=REPORT -rd feol=1 -rd beol=1 -rd offgrid=1`. Its front-end checks are off unless you pass `feol=1`. The kit's older KLayout deck `sky130A.lydrc` ships with its front-end checks switched off in the file, so a copy with `FEOL = true`, taken out of its XML wrapper, ran as `klayout -b -r COPY -rd input=FILE -rd report=REPORT`. Narrow poly and met1 shapes added to a copy of the PDKMaster GDS came back as poly.1a, m1.1 and m1.6 from the manufacturing deck, so that deck does read these files.

## Results

| Check | PDKMaster layout | gdstk layout |
| --- | --- | --- |
| Magic, drc(full) | 0 errors | 0 errors |
| KLayout, sky130A_mr.drc | 0 errors | 0 errors |
| KLayout, sky130A.lydrc with FEOL on | n/psdm.8, 3 | 0 errors |

The three n/psdm.8 errors are the three taps. c4m-pdk-sky130 maps diffusion and tap to one GDS layer (65/20), so the taps land on the diffusion layer, where the older deck sees p+ diffusion in the substrate and n+ diffusion in the nwell. Magic reads both layers alike for taps, and the manufacturing deck has no such check.

The PDKMaster GDS also has no npc, since the technology has no npc mask, and the kit's rule licon.15 asks for npc around every poly contact. Magic's DRC and both KLayout decks pass it, but the sign-off's LVS does not. With the PDKMaster GDS of commit fbeff62 in place of the gdstk one, `signoff run signoff/kirpa.toml --only drc,lvs,original` passed drc and original and failed lvs on kirpa_and2_1 with "15 poly contacts are open for want of npc (95/20) over them, the first at (0.71, 1.87)". This is why the gdstk back end builds the cell. licon.9 does not appear, unlike in the flexcell inverter trial. Here the canvas decides where each poly contact and each p-diffusion go, 0.235 um apart by the project table, and PDKMaster only draws the shapes around those points. Its own rule value never places anything.

## Where PDKMaster differs from the project rule table

| Rule | PDKMaster | Project table | Effect in kirpa_and2_1 |
| --- | --- | --- | --- |
| licon.5c, diff enclosure of licon at the end | 0.12 um (the tap value of licon.7), along the column | 0.06 um | the 12 diffusion chain ends stop 0.04 um past the end contact instead of 0.06 um, which licon.5c allows because the column direction has more than 0.06 um |
| licon.9 with psdm.5a | 0.11 um from poly licon to psdm | 0.235 um from poly licon to p-diffusion | none, positions come from the canvas |
| licon.15, npc around poly licon | no npc mask | 0.10 um | no npc in the GDS |

All other compared values are equal (licon.5a, licon.8, licon.8a, licon.11, licon.14, li.5, m1.4, m1.5, via.4a, via.5a, m2.4, m2.5, poly.4, poly.7, poly.8, psdm.5a, difftap.8, difftap.9). Two further differences are not rule values. The poly contacts' li1 pads are 0.33 um tall instead of 0.35 um, because the canvas adds 0.01 um per end that PDKMaster does not, and pin labels sit on the pin purpose (datatype 16) instead of the label purpose (5). Magic's `extract all` and `ext2spice` find 19 transistors in the PDKMaster GDS, 13 nfet_01v8 and 6 pfet_01v8, as in the schematic.

## Test

`tests/test_pdkmaster_backend.py` renders kirpa_and2_1 through the back end and checks the one cell, the nine port labels, 19 poly-over-diffusion regions with the schematic's W and L, the refusal of a stray licon and the listed rule differences. It fails with a message, never skips, when PDKMaster cannot be imported. With the `.venv` Python it gave 4 passed.
