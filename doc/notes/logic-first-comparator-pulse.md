# Short first pulse of comp_clk

`comp_clk` is gated by `clock_on`, which is set in the settle cycle of the last trial, while the 16-cycle phase counter runs from the reset release. The first pulse therefore starts in the middle of a comparator period. After a reset release it is 5 cycles high (312.5 ns), and the next rise follows 13 cycles after the first. From the second rise on, the clock runs at 1 MHz with 8 cycles high, and the second rise comes 13 cycles before ready. The comparison of the short pulse is never registered as a mark, because it comes before ready. The controller bench accepts a first pulse of at most 8 cycles followed by 8 cycles low, and requires the regular clock from the second rise on.
