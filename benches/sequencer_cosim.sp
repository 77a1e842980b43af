* ------------------------------------------------------------------------------
* sequencer_cosim.sp    Sequencer's logic by co-simulation, pgood on the rail
* ------------------------------------------------------------------------------

* Stands in for the kit-cell sequencer (build/logic/sequencer.spice) in the
* macro benches that don't test its transistors, with the same ports. The
* synthesised gate netlist (build/logic/sequencer.v with the kit's Verilog
* models of its cells) runs in Icarus inside ngspice's d_cosim, compiled by
* make netlist into build/logic/sequencer_cosim.vvp. sequencer_tran and
* quiescent keep the kit cells on the corner's rail.
*
* Inputs: the kit cells' pin capacitance from the typical liberty at 1.2 V
* (clk: the clock gate's CLK, 4.9 fF; rst_n: six flops' RESET_B, 6 x 5.1 fF),
* then one threshold at 0.6 V, half the nominal rail, which lies inside the
* swing of a rail anywhere in 1.12 to 1.28 V. A single threshold leaves no
* unknown band, which would set the flops to x on a slow rst_n.
*
* Icarus's engine (libvvp) runs once per ngspice process: a second run after
* reset prints "This VVP simulation has already run and can not be reused" and
* leaves the logic without ports. The logic is therefore placed only where the
* bench's parameter seq_cosim is 1, which the bench must define: 0 in the runs
* before the one that needs the logic, 1 (with alterparam, before its reset)
* in that one. Without the logic, pgood_d is undriven and the bridge holds the
* buffer's input at 0 V, the sequencer's reset state.
*
* Output: a dac bridge with 100 ps edges drives a kit buffer powered from
* vldo, so that pgood is a transistor output on the rail. pgood also carries
* the two kit-cell inputs that it drives inside the sequencer (inv_1 A and
* nor2b_1 A, 2.9 fF each).

.subckt sequencer_cosim clk rst_n pgood vldo gnd

* pin loads
xcclk    clk   gnd  cparasitic  c=4.9f
xcrst    rst_n gnd  cparasitic  c=30.5f
xcpg     pgood gnd  cparasitic  c=5.8f

* analog to digital
ain      [%vd(clk gnd) %vd(rst_n gnd)] [clk_d rst_n_d]  seq_in
.model seq_in adc_bridge in_low=0.6 in_high=0.6 rise_delay=50p fall_delay=50p

* gate netlist in Icarus: inputs clk, rst_n; output pgood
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
