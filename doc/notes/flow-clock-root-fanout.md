# Clock tree root over the fanout limit

With `CTS_CLUSTER_SIZE = 8` and `CTS_BUF_DISTANCE = 100`, the `ref_clk` tree (58 sinks) was built with its root buffer driving all 16 leaf buffers directly, because no H-tree segment was long enough for a buffer at 100 um. The final report counted one max fanout violation against the Liberty limit of 8. With `CTS_BUF_DISTANCE = 50` the tree gets an intermediate level and the final report counts no fanout violation.
