Driver layout
=============

``layout/drv.tcl`` draws the driver of bits 9 and 8 in two rows, NMOS below and PMOS above,
with the output PMOS in its own N-well on VREFP, 1.84 um from the VDD well (the rule asks for
1.8 um). The first DRC run of the cell failed on two rules.

Cause
-----

The 1.5 um NMOS of the second stage stood too close to the substrate tie along the VSS rail
(pSD.j), and the Metal1 pad at the IN contact was under the minimum Metal1 area (M1.d).

Fix
---

Both rows were raised by 0.1 um and the pad at the IN contact was enlarged. The cell then had
no DRC error in the kit's decks and matched its schematic in LVS (``signoff/drv.toml``, clean-clone
runs of commits dbb75e8 and 72b7b21).
