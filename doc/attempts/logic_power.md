# logic_power: the logic's power at typical within 26 mW

Row: flow.power_mw at most 26 mW (locked, signoff/ocapick.limits.toml), the routed rx_logic at
the typical library with the mission-mode activity of bench/flow_power_tb.sv (PRBS7 bursts of
2032 bits after the delimiter with gaps of 128 UI, 94.1 % of the time in a burst, registers at
their reset values). The plan budgets 4 mW.

## Attempt 1: the RTL closed for the slow library (commit 1ddc21f)
What was tried: report_power on the flow's global-route stage (5_1_grt.odb with its clock tree,
placement parasitics) with the simulated activity (29,609 pins annotated from the VCD, 4,252
propagated), run /tmp/flow/run7.
Figure: 29.4 mW: the flops 14.3 mW (981 of them, 276 more than before the slow-corner
restructuring), the clock tree 13.2 mW (the tree builder took sg13g2_buf_16 for every clock
buffer), the logic 1.9 mW. Not yet measured on the routed design.

Next: the clock tree from smaller buffers (CTS_BUF_LIST), and clock gating of the registers that
hold through a burst (trim, training, registers), which the flow maps to the platform's gate.
