# The model's own runs

Three things failed when the `model` bench first ran its decks through the corner's header and netlist.

The LO chain deck stopped with "unknown subckt: sg13g2_inv_1". A command bench gets only the cells listed in its `cell` key, not the kit cells that signoff adds to a plain deck, so the reference buffer had no definition. The model now includes the kit's standard-cell netlist from `$PDK_ROOT` whenever a deck uses a kit cell.

The `lochain` deck took 25 CPU-minutes at tt, most of the model's 30-minute budget. It holds the power cell's 22 MOS and runs to 6.6 us. The model's own `model_chain.sp` drives the rails and the reset release from bench sources, as the `array` deck does, and stops at 6.2 us, 60 ns after ready, which took it to about 18 CPU-minutes. The agreement row compares it with the `array` deck's LO, so both now see the same rails.

The bench script was first named `benches/model.py`, and the controller and flow tests put `benches/` on the Python path, so `import model` found the script instead of the package. It is now `benches/model_run.py`.
