# Clock root drove 16 leaf buffers

With CTS_CLUSTER_SIZE at 8 and CTS_BUF_DISTANCE at 100 um, the clock tree met the fanout limit at the leaves, but the routed design failed the library's fanout limit of 8 at the root (clkbuf_0_clk drove 16 leaf buffers). The leaves were sg13g2_buf_16 cells, each driving about six flip-flops, and the clock network took 347 uW of the 932 uW at the typical library.

Cause: the core is about 165 um wide, so no trunk reached the buffer distance and the tree builder placed no buffers between the root and the 16 leaf clusters. It also picks the strongest buffer when no list is given.

Fix: CTS_BUF_DISTANCE is 50 um, which puts two levels of buffers between the root and the leaves, and CTS_BUF_LIST holds only sg13g2_buf_2 and sg13g2_buf_4. No pin exceeds the fanout limit at either library now. The clock network takes 188 uW, the slowest clock pin sees 51 ps of slew at the typical library, and the skew is 60 ps.
