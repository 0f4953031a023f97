# Crossed-corner runs starved at low priority

To use the cores that the three `wake` runs leave idle, `make check` starts `signoff/crossed.toml` and `signoff/vco.toml` at nice 10 beside `signoff/talwake.toml`. In the CI run of c1fa71c the model, the flow and the short benches of `talwake` kept every core busy for most of an hour, and the five crossed `noise` runs got about a tenth of a core each. Signoff stopped each of them at its default 30-minute time-out, so `crossed_gain` had no figure. The crossed `noise` bench now has a 90-minute time-out, so that its runs can finish once the load of `talwake` falls. The busy cores also slowed the `wake` runs by 28 to 44% at the same number of iterations, which is most of why that CI run took 91.6 minutes.

In the CI run of 4f3bec3 the short configurations ran at nice 19 and three runs at a time, to leave the `wake` runs more of the machine. Three crossed `vco` runs then got no CPU at all while `talwake` held every core and reached their 30-minute time-out, so the crossed array rows had no figure and the configuration failed. The `wake` runs were no faster for it. `make check` is back at nice 10, and the crossed `vco`, `ifamp` and `detector` benches have the 90-minute time-out of `noise`.

Neither priority helped, because the cores were shared by more runs than there were cores. `make check` now gives `talwake` all cores but one (`-j 7` on 8 cores) and runs `signoff/crossed.toml` and then `signoff/vco.toml` with `-j 1` on the last one, all at normal priority. No run waits for a core, so the crossed benches are back at the default time-out. In the CI run of e8dc6bf the `wake` runs took 1,883 to 1,955 s for the same iterations that took 3,910 to 4,072 s in the run of 4f3bec3, and 1,823 s at tt with at most three other runs beside it. This machine is faster than the earlier ones and slows little under its own load, so the scheduling alone does not explain the shorter CI run.
