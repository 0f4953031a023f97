# Crossed-corner runs starved at low priority

To use the cores that the three `wake` runs leave idle, `make check` starts `signoff/crossed.toml` and `signoff/vco.toml` at nice 10 beside `signoff/talwake.toml`. In the CI run of c1fa71c the model, the flow and the short benches of `talwake` kept every core busy for most of an hour, and the five crossed `noise` runs got about a tenth of a core each. Signoff stopped each of them at its default 30-minute time-out, so `crossed_gain` had no figure. The crossed `noise` bench now has a 90-minute time-out, so that its runs can finish once the load of `talwake` falls. The busy cores also slowed the `wake` runs by 28 to 44% at the same number of iterations, which is most of why that CI run took 91.6 minutes.
