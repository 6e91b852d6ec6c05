# The double-height template

![empty frame (fill2h_4)](template_frame.png)

*An empty 4-site frame (`sky130_tallrow__fill2h_4`), drawn by `tr::frame`.  Regenerate:
`make layout && klayout -b -r docs/frame_png.py -rd gds=build/cells/fill2h_4/sky130_tallrow__fill2h_4.gds -rd out=docs/template_frame.png -rd w=360 -rd h=900`.*

Every number below lives once, in `tech/template.tcl` (namespace `::tr`); the
painter (`tech/painter.tcl`), the LEF writer and the checks read it from there
(`tclsh tech/template.tcl -dump` prints them for non-Tcl readers).

| item | value | note |
|---|---|---|
| site | `unithddbl`, 0.46 x 5.44 um | from the kit tech LEF; cell widths are whole sites |
| rows | bottom row R0 (VGND at y=0, VPWR at 2.72), top row its mirror (VPWR at 2.72, VGND at 5.44) | stacks in hd rows: the double cell covers one R0 and one MX hd row |
| VGND | met1 rail 0.48 um centred on y = 0 and y = 5.44, li1 0.17 um under it, mcon every 0.46 um at x = 0.23 + k 0.46 | as the hd cells |
| VPWR | the shared middle rail, met1 0.48 um centred on y = 2.72, li1 and mcon as VGND | |
| n-well | one band y = 1.305 .. 4.135, 0.19 um past both cell sides | the hd n-well edge, so hd cells abut on either row |
| p-well | marked (Magic `pwell`) under both outer half-rows | carries the VNB port label |
| implants | nsdm bands y = -0.19 .. 1.015 and 4.425 .. 5.63, psdm 1.355 .. 4.085, full cell width | as the hd cells; the tap cell swaps them over its taps |
| areaid.standardc (81/4) | the whole cell | Magic mask hint `STDCELL` |
| ports | VGND, VPWR (met1, abutment), VPB on the n-well, VNB on the p-well | netgen sees well/body nets as ports |
| li1 tracks | x = 0.23 + k 0.46, y = 0.17 + k 0.34 | signal pins contain a track point |
| device rows (bottom-row coordinates, mirrored above) | n diffusion from y = 0.275 up, p diffusion down from y = 2.445 | widest single finger: n 0.44 um, p 0.64 um |
| gate contact levels | lo y = 0.99 (near n), hi y = 1.53 (near p, an hd track) | adjacent gates alternate levels |
| node pitch | 0.46 um, first node at x = 0.28 | diffusion keeps 0.135 um from the cell side |
| devices | nfet_01v8, pfet_01v8_hvt (pull-ups), pfet_01v8 where asked; W >= 0.42 um, L >= 0.15 um | the painter rejects anything smaller, naming the rule |

## Painter procedures (`tech/painter.tcl`)

Each painting procedure has a `_check` that validates its arguments before
`_draw` paints (as the kit's `sky130A.tcl` pairs them); bad input raises an
error naming the rule, and `tech/build_cell.tcl` then deletes the cell's build
directory so no half-written view survives.

- `tr::frame name nsites` — cell, rails, wells, implants, areaid, supply ports.
- `tr::slots n gaps` — the column grid: diffusion nodes and gate columns alternate.
- `tr::strip row kind first spec` — a transistor strip on shared diffusion: `spec` is
  `node W node W node ...`, one W (and optionally L) per device; contacts on named nodes.
- `tr::gate_np`, `tr::gate_mid`, `tr::poly_bridge` — gate poly inside a row, across the middle, between columns.
- `tr::gate_contact row col lo|hi ?dx?` — poly contact with its li1 landing.
- `tr::node_rail`, `tr::node_np`, `tr::node_link` — node to rail, n to p through the channel, met1 links over contacts.
- `tr::li_path`, `tr::m1_path`, `tr::mcon_at`, `tr::tap`, `tr::pin`, `tr::note`.
