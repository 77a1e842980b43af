sequencer release timing on kit cells
* ------------------------------------------------------------------------------
* sequencer_tran.sp    Release-to-pgood clock count, gate netlist
* ------------------------------------------------------------------------------

* rail and stimulus
vrail  vldo   0  {vrail}
vclk   clk_s  0  pulse(0 {vrail} 100n 5n 5n 245n 500n)
rclk   clk_s  clk  1k
vrst   rst_s  0  pwl(0 0 1u 0 1.005u {vrail})
rrst   rst_s  rst_n  1k

* device under test
xseq   clk rst_n pgood vldo 0  sequencer

* wire loads
xcclk  clk   0  cparasitic  c=5f
xcrst  rst_n 0  cparasitic  c=5f
xcpg   pgood 0  cparasitic  c=10f

.options method=gear reltol=1e-4 chgtol=1e-16
.control
set num_threads=1
save v(clk) v(rst_n) v(pgood) v(vldo)
tran 1n 7u 0 0.5n

meas tran rail_v find v(vldo) at=10n
let half = 0.5*rail_v
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_pgood   when v(pgood)=$&half rise=1

* rising clk edges from release to pgood
* Counted on the vector, because a failed meas keeps its old value and would
* count an edge twice.
let clk_v  = v(clk)
let n      = length(clk_v)
let before = clk_v[0,n-2]
let after  = clk_v[1,n-1]
let t      = time[1,n-1]
let edge   = (before lt half) * (after ge half) * (t gt t_release) * (t le t_pgood)
let cycles = mean(edge)*length(edge)
echo "release_cycles = $&cycles"

meas tran pgood_v find v(pgood) at=6.9u
echo "pgood_v = $&pgood_v"
.endc
.end
