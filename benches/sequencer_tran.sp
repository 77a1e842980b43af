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

.options method=gear reltol=1e-4
.control
set num_threads=1
save v(clk) v(rst_n) v(pgood) v(vldo)
tran 1n 7u 0 2n

meas tran rail_v find v(vldo) at=10n
let half = 0.5*rail_v
meas tran t_release when v(rst_n)=$&half rise=1
meas tran t_pgood   when v(pgood)=$&half rise=1

* rising clk edges from release to pgood
let cycles = 0
let k = 1
while k <= 13
  meas tran t_edge when v(clk)=$&half rise=$&k
  if (t_edge > t_release) & (t_edge < t_pgood)
    let cycles = cycles + 1
  end
  let k = k + 1
end
echo "release_cycles = $&cycles"

meas tran pgood_v find v(pgood) at=6.9u
echo "pgood_v = $&pgood_v"
.endc
.end
