* pipe test: resistor divider
* ------------------------------------------------------------------------------------------------
* blocks_divider.sp: resistor divider for bench/blocks.py's pipe tests
* ------------------------------------------------------------------------------------------------
v1  a  0  1.0
r1  a  b  3k
r2  b  0  1k

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
.endc
.end
