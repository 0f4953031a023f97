# One-hot state recoding in synthesis

The stock flow's synthesis let yosys extract the controller's state machine and recode it one-hot, which turned the 3-bit `state` into seven registers. A generic yosys synthesis of the RTL with the same recoding was simulated in Icarus with `state` forced to all zeros after reset. It stayed there and `ready` never rose, so the return of an unused state to idle that the architecture requires was lost in the gates. With `SYNTH_ARGS = -nofsm` in `flow/config.mk` the RTL's 3-bit code is kept, and the same test with `state` forced to 7 returned to idle and raised `ready`.
