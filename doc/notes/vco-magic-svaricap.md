# Magic's SVaricap fails the kit's DRC deck

The varactors were first drawn with `sg13g2::SVaricap_draw` from the kit's Magic technology. The kit's KLayout deck refused every one of them: 13,440 Cnt.j (contact on gate poly over active), and NW.c1, NW.e1, NW.f1, Gat.f, pSD.c, pSD.e, pSD.j and pSD.j1 at each device, because Magic's drawing puts the device under ThickGateOx and draws its own well and implant tabs. The kit's KLayout SVaricap PCell (library SG13_dev) passes. `layout/pcells.py` now writes that PCell to `build/layout/svaricap.gds` with the sizes of `layout/vco.tcl`, together with the places of its pins, and `layout/vco.tcl` reads it after `gds readonly true`, so Magic writes it back unchanged. Magic extracts nothing useful from it, so the simulated netlist adds the varactors back (see 'Layout of the VCO core' in the talwake architecture).
