* ------------------------------------------------------------------------------
* sequencer_cosim.sp    Sequencer's logic by co-simulation, pgood on the rail
* ------------------------------------------------------------------------------

.subckt sequencer_cosim clk rst_n pgood vldo gnd

* pin loads, from the kit's typical liberty
* clk drives the clock gate (4.9 fF), rst_n six flops (6 x 5.1 fF), and pgood
* two cell inputs inside the sequencer (2 x 2.9 fF).
xcclk    clk   gnd  cparasitic  c=4.9f
xcrst    rst_n gnd  cparasitic  c=30.5f
xcpg     pgood gnd  cparasitic  c=5.8f

* analog to digital
* One threshold at 0.6 V lies inside the swing of every corner's rail and
* leaves no unknown band, which would set the flops to x on a slow rst_n.
ain      [%vd(clk gnd) %vd(rst_n gnd)] [clk_d rst_n_d]  seq_in
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

* gate netlist in Icarus
* Icarus's engine runs once per ngspice process and cannot serve a second run
* after a reset, so the logic is placed only where the deck's seq_cosim is 1.
* Without it the bridge holds the buffer's input at 0 V, the reset state.
.if (seq_cosim)
alogic   [clk_d rst_n_d] [pgood_d]  seq_logic
.endif
.model seq_logic d_cosim simulation="ivlng"
+ sim_args=["$ROOT/build/logic/sequencer_cosim.vvp"]

* digital to analog, 0 to 1.2 V (a bridge's output is referred to node 0, which
* is the benches' gnd), then the kit buffer
aout     [pgood_d] [pgood_a]  seq_out
.model seq_out dac_bridge out_low=0 out_high=1.2 out_undef=0 t_rise=100p t_fall=100p
xdrive   pgood pgood_a vldo gnd  sg13g2_buf_1

.ends sequencer_cosim
