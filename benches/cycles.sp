four storage and stimulation cycles: 500 uA and 31 uA into 4 kohm, then into 2 kohm + 65 nF

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* bias sources
xbias_a ibias_a vdd bench_bias
xbias_b ibias_b vdd bench_bias

* shared dac line: channel a's code, then from 1 us into each cycle channel b's other code
idac ref 0 pwl(0 0 100n 0 200n 500u 4.05u 500u 4.051u 31u 108.05u 31u 108.051u 500u 212.05u 500u 212.051u 31u 316.05u 31u 316.051u 500u)
xdac ref line vdd bench_dac
vsdac line dac 0

* channel a loads: 4 kohm in cycles 1 and 2, 2 kohm + 65 nF in cycles 3 and 4, picked by pmos switches
vsout vdd ltop 0
xsel_r lr sel_r_b ltop ltop sg13_hv_pmos w=200u l=0.45u ng=10 m=1
rload_r lr out_a 4k
xsel_rc lrc sel_rc_b ltop ltop sg13_hv_pmos w=200u l=0.45u ng=10 m=1
rload_rc lrc lmid 2k
cload_rc lmid out_a 65n
rleak lmid out_a 100meg

* electrode line: pad, protection and wire; with the output node bare, the solver stopped with
* "timestep too small" where S2 opened into the 65 nF at the end of the third pulse
cpad out_a 0 2p

* the loads change over after the second pulse has ended (stim falls at 209.03 us, S2 opens
* about 150 ns later) and before the third storage
vsel_r sel_r_b 0 pwl(0 0 209.5u 0 209.51u {vdd})
vsel_rc sel_rc_b 0 pwl(0 {vdd} 209.5u {vdd} 209.51u 0)

* the 65 nF is emptied between pulses, while channel a stores its fourth code, so that the
* reset current falls outside the hold and idle windows that good_cycles checks
xreset lmid reset out_a 0 sg13_hv_nmos w=100u l=0.45u ng=10 m=1
vreset reset 0 pwl(0 0 315.35u 0 315.36u {vdd} 315.85u {vdd} 315.86u 0)

* channel b: stores the other code in each hold of channel a, never stimulated
rload_b vdd out_b 4k

* 1 fF on every node for wiring; without it the solver stopped with "timestep too small" at the
* end of the third pulse at tt
.option cshunt=1e-15

* one clock for both channels, as in an array, stopped in every steady phase: 20 MHz bursts
* around each change of either channel and through each wake, inverted by an ideal source, so it
* rests high and rises 25 ns after each source pulse starts
vclk1 clk1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclk2 clk2 clk1 pulse(0 {vdd_lv} 1.85u 1n 1n 24n 50n 54)
vclk3 clk3 clk2 pulse(0 {vdd_lv} 4.55u 1n 1n 24n 50n 6)
vclk4 clk4 clk3 pulse(0 {vdd_lv} 5.05u 1n 1n 24n 50n 33)
vclk5 clk5 clk4 pulse(0 {vdd_lv} 105.05u 1n 1n 24n 50n 3)
vclk6 clk6 clk5 pulse(0 {vdd_lv} 105.85u 1n 1n 24n 50n 54)
vclk7 clk7 clk6 pulse(0 {vdd_lv} 108.55u 1n 1n 24n 50n 6)
vclk8 clk8 clk7 pulse(0 {vdd_lv} 109.05u 1n 1n 24n 50n 33)
vclk9 clk9 clk8 pulse(0 {vdd_lv} 209.05u 1n 1n 24n 50n 3)
vclk10 clk10 clk9 pulse(0 {vdd_lv} 209.85u 1n 1n 24n 50n 54)
vclk11 clk11 clk10 pulse(0 {vdd_lv} 212.55u 1n 1n 24n 50n 6)
vclk12 clk12 clk11 pulse(0 {vdd_lv} 213.05u 1n 1n 24n 50n 33)
vclk13 clk13 clk12 pulse(0 {vdd_lv} 313.05u 1n 1n 24n 50n 3)
vclk14 clk14 clk13 pulse(0 {vdd_lv} 313.85u 1n 1n 24n 50n 54)
vclk15 clk15 clk14 pulse(0 {vdd_lv} 316.55u 1n 1n 24n 50n 6)
vclk16 clk16 clk15 pulse(0 {vdd_lv} 317.05u 1n 1n 24n 50n 33)
vclk17 clk_in clk16 pulse(0 {vdd_lv} 417.05u 1n 1n 24n 50n 3)
eclk clk 0 vdd_lv clk_in 1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly. Each store rises
* 30 clocks (N_WAKE) ahead of its storage, and each stimulation starts 30 clocks after its stim
* rises: channel b's wake overlaps a's storage, and b's Sdac closes on the sixth edge after a's
* store was sampled low, where the port rule allows the fifth. The dac code changes between
* a's Sdac opening and b's closing.
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore_a store_a_in 0 pwl(0 0 1.83u 0 1.831u {vdd_lv} 3.83u {vdd_lv} 3.831u 0 105.83u 0 105.831u {vdd_lv} 107.83u {vdd_lv} 107.831u 0 209.83u 0 209.831u {vdd_lv} 211.83u {vdd_lv} 211.831u 0 313.83u 0 313.831u {vdd_lv} 315.83u {vdd_lv} 315.831u 0)
vstore_b store_b_in 0 pwl(0 0 2.53u 0 2.531u {vdd_lv} 4.53u {vdd_lv} 4.531u 0 106.53u 0 106.531u {vdd_lv} 108.53u {vdd_lv} 108.531u 0 210.53u 0 210.531u {vdd_lv} 212.53u {vdd_lv} 212.531u 0 314.53u 0 314.531u {vdd_lv} 316.53u {vdd_lv} 316.531u 0)
vstim_a stim_a_in 0 pwl(0 0 5.03u 0 5.031u {vdd_lv} 105.03u {vdd_lv} 105.031u 0 109.03u 0 109.031u {vdd_lv} 209.03u {vdd_lv} 209.031u 0 213.03u 0 213.031u {vdd_lv} 313.03u {vdd_lv} 313.031u 0 317.03u 0 317.031u {vdd_lv} 417.03u {vdd_lv} 417.031u 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore_a store_a store_a_in vdd_lv 0 sg13g2_buf_1
xstore_b store_b store_b_in vdd_lv 0 sg13g2_buf_1
xstim_a stim_a stim_a_in vdd_lv 0 sg13g2_buf_1
vlow low 0 0

* both channels' phase logic runs event-driven in one icarus simulation
xa vdd vdd_lv 0 out_a dac ibias_a low low flag_a lv_smp_a lv_bp_a lv_dac_a lv_out_a lv_park_a lv_wake_a rubis_core
xb vdd vdd_lv 0 out_b dac ibias_b low low flag_b lv_smp_b lv_bp_b lv_dac_b lv_out_b lv_park_b lv_wake_b rubis_core
xlogic clk rst_n store_a stim_a lv_smp_a lv_bp_a lv_dac_a lv_out_a lv_park_a lv_wake_a
+ clk rst_n store_b low lv_smp_b lv_bp_b lv_dac_b lv_out_b lv_park_b lv_wake_b vdd_lv 0 rubis_phase_x2

.control
save v(store_a) v(stim_a) v(flag_a) v(xa.p_smp) v(xa.p_out) i(vsout) i(vsdac) v(xa.x) v(xa.xstore.g) v(xa.vc)
* a 1 us largest step stopped the solver at the end of the third pulse at ss_cold and ff_hot
tran 0.5u 419u
let i_dac = i(vsdac)
let i_out = i(vsout)
let flag = v(flag_a)
let store = v(store_a)
let stim = v(stim_a)
let s1 = v(xa.p_smp)
let s2 = v(xa.p_out)
let x = v(xa.x)
let g = v(xa.xstore.g)
let vc = v(xa.vc)
set wr_singlescale
set wr_vecnames
wrdata cycles.dat i_dac i_out flag store s1 stim s2 x g vc
.endc
.end
