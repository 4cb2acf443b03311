Netlists built with the wrong kit's xschemrc
============================================

A leaf netlist came out of ``make`` with the right name and a plausible size, but xschem
had read the other kit's xschemrc on this machine.

Cause
-----

The Makefile took the kit name as ``PDK ?= ihp-sg13g2``. The design machines export
``PDK`` for another kit, and the environment variable won over the default.

Fix
---

The kit is fixed in the Makefile (``KIT := ihp-sg13g2``) and passed to xschem as ``PDK``.
A built netlist is accepted only if it holds the ``.subckt`` line of its own cell.
