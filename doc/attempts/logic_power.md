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

## Attempt 2: the clock tree from smaller buffers (CTS_BUF_LIST)
What was tried: the clock tree built from sg13g2_buf_2, buf_4 and buf_8 in place of the tree
builder's own sg13g2_buf_16, with the configuration of doc/attempts/flow_cost.md, attempt 4;
report_power on the routed design with the flow's extraction and the same simulated activity
(hand runs /tmp/me/flowx and /tmp/me/flowy).
Figure: 24.6 mW (flops 14.2, clock tree 8.6, logic 1.8) against 30.4 mW with the buf_16 tree
on the same routing configuration. The row is met; the plan's 4 mW is not, and the energy goal
(13 pJ/bit) stays unmet at about 16.0 pJ/bit.

Next: clock gating of the registers that hold through a burst (trim, training, registers).
