# Kit MOS cells with metal2 on every contact column

With full source and drain via coverage (the default `viasrc 100 viadrn 100`), `sg13g2::sg13_lv_nmos_draw` leaves Metal2 closer than 0.21 um (M2.b) to the gate bar in two cases met in `vco`. A 1 um gate (the tail MT) gets strips that run to 0.105 um of the gate bar, and a single 0.5 um finger with its gate contact on one side only (the array drivers) gets the same gap, with strips under the 0.144 um2 minimum area (M2.d). Stacking rows with `m` repeats the fault between rows. The tail is drawn as five separate 30-finger rows with 70% via coverage, and the driver transistors have no Metal2 of their own; `layout/vco.tcl` puts its own Via1 and Metal2 pads on their contact columns.
