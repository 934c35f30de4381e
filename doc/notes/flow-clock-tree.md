# The clk_div8 tree needs a buffer at its root

clk_div8 is bit 2 of the reference divider, and the same flop output clocks about 90 flops of the sequencer, registers and monitor. The SDC first put the generated clock on that flop's Q pin. The stock flow's clock tree step (TritonCTS) then stopped with signal 11 after the clk_ref net and before it reported clk_div8. It did the same without the forwarded clock on the clk_div8 port, so the generated clock on a register's own output is the cause.

We now move the clock pins of clk_div8 behind an sg13g2_buf_4 placed beside the divider flop (`flow/divider_buffer.tcl`, run as the flow's PRE_CTS_TCL), and the SDC defines clk_div8 on that buffer's output once it exists. The divider's own feedback and the clk_div8 port stay on the flop output. Before the tree step the clock is still defined on the flop, which the earlier steps accept.

Two more problems came up on the way:

- The tree builder skips a net whose driver is a buffer that the tools inserted (CTS-0105, "already has clock buffer"), so the first run with the buffer built no tree and left 90 sinks on one buf_4 (fanout 90 against Liberty's 8). The buffer is now marked as a netlist cell, and the tree is built below it.
- Marking the buffer dont_touch to keep it through the placement steps made the PDN step skip its supply pins (ODB-0383). It is inserted at the tree step instead, after the steps that remove buffers, and is not dont_touch.

With CTS_BUF_DISTANCE at 100 µm the root buffer of the clk_div8 tree drove 16 leaf buffers, again over the fanout limit of 8. At 50 µm the tree has one more level and no pin exceeds a limit at either corner (electrical_violations = 0).

Reproduce with `signoff sim signoff/titdll.toml flow --out build/flow/sim`.
