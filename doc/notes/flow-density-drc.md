# Density rules in the flow's KLayout check

The stock `drc` target, which `finish` does not run, reports 14 items on the routed controller. Every one is a global density or filler coverage rule (`M1.j/k` to `M5.j/k`, `M1Fil.h/k` to `M5Fil.h/k`, `AFil.g/g1`, `AFil.g2/g3`, `TM1.c/d`, `TM2.c/d`), each flagged on the whole die. These rules are met on the chip after its fill, not on a 177 um block alone, and `USE_FILL` removed only the two top-metal items. The `flow` bench therefore counts the detailed routing DRC, antenna and electrical rule violations and leaves this check out.
