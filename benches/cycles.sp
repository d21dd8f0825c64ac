four storage and stimulation cycles: 500 uA and 31 uA into 4 kohm, then into 2 kohm + 65 nF

.include $ROOT/netlist/rubis.spice
.include $ROOT/build/logic/rubis_phase.spice
.include /opt/pdk/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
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
vsel_r sel_r_b 0 pwl(0 0 209u 0 209.01u {vdd})
vsel_rc sel_rc_b 0 pwl(0 {vdd} 209u {vdd} 209.01u 0)

* the 65 nF is emptied between pulses, while channel a stores its fourth code, so that the
* reset current falls outside the hold and idle windows that good_cycles checks
xreset lmid reset out_a 0 sg13_hv_nmos w=100u l=0.45u ng=10 m=1
vreset reset 0 pwl(0 0 315.35u 0 315.36u {vdd} 315.85u {vdd} 315.86u 0)

* channel b: stores the other code in each hold of channel a, never stimulated
rload_b vdd out_b 4k

* clocks stopped in every steady phase, one gated clock a channel, 20 MHz, through a kit inverter;
* each rests high and rises 25 ns after its source pulse starts
vclka1 clka1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclka1s clka1s clka1 pulse(0 {vdd_lv} 3.35u 1n 1n 24n 50n 4)
vclka2 clka2 clka1s pulse(0 {vdd_lv} 3.85u 1n 1n 24n 50n 6)
vclka3 clka3 clka2 pulse(0 {vdd_lv} 5.05u 1n 1n 24n 50n 3)
vclka4 clka4 clka3 pulse(0 {vdd_lv} 105.05u 1n 1n 24n 50n 3)
vclka5 clka5 clka4 pulse(0 {vdd_lv} 107.35u 1n 1n 24n 50n 4)
vclka6 clka6 clka5 pulse(0 {vdd_lv} 107.85u 1n 1n 24n 50n 6)
vclka7 clka7 clka6 pulse(0 {vdd_lv} 109.05u 1n 1n 24n 50n 3)
vclka8 clka8 clka7 pulse(0 {vdd_lv} 209.05u 1n 1n 24n 50n 3)
vclka9 clka9 clka8 pulse(0 {vdd_lv} 211.35u 1n 1n 24n 50n 4)
vclka10 clka10 clka9 pulse(0 {vdd_lv} 211.85u 1n 1n 24n 50n 6)
vclka11 clka11 clka10 pulse(0 {vdd_lv} 213.05u 1n 1n 24n 50n 3)
vclka12 clka12 clka11 pulse(0 {vdd_lv} 313.05u 1n 1n 24n 50n 3)
vclka13 clka13 clka12 pulse(0 {vdd_lv} 315.35u 1n 1n 24n 50n 4)
vclka14 clka14 clka13 pulse(0 {vdd_lv} 315.85u 1n 1n 24n 50n 6)
vclka15 clka15 clka14 pulse(0 {vdd_lv} 317.05u 1n 1n 24n 50n 3)
vclka16 clka_in clka15 pulse(0 {vdd_lv} 417.05u 1n 1n 24n 50n 3)
xclka clk_a clka_in vdd_lv 0 sg13g2_inv_1
vclkb1 clkb1 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n 3)
vclkb2 clkb2 clkb1 pulse(0 {vdd_lv} 4.05u 1n 1n 24n 50n 4)
vclkb3 clkb3 clkb2 pulse(0 {vdd_lv} 4.55u 1n 1n 24n 50n 6)
vclkb4 clkb4 clkb3 pulse(0 {vdd_lv} 108.05u 1n 1n 24n 50n 4)
vclkb5 clkb5 clkb4 pulse(0 {vdd_lv} 108.55u 1n 1n 24n 50n 6)
vclkb6 clkb6 clkb5 pulse(0 {vdd_lv} 212.05u 1n 1n 24n 50n 4)
vclkb7 clkb7 clkb6 pulse(0 {vdd_lv} 212.55u 1n 1n 24n 50n 6)
vclkb8 clkb8 clkb7 pulse(0 {vdd_lv} 316.05u 1n 1n 24n 50n 4)
vclkb9 clkb_in clkb8 pulse(0 {vdd_lv} 316.55u 1n 1n 24n 50n 6)
xclkb clk_b clkb_in vdd_lv 0 sg13g2_inv_1

* logic inputs, 1 ns edges, each through a kit buffer; a 1 kohm source resistance on a
* few fF of gate stalls the solver, so the kit cells take the edges directly. Channel b's store is
* first sampled on channel a's fourth edge after a's store was sampled low; the port rule allows
* the third. The dac code changes between the two.
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstore_a store_a_in 0 pwl(0 0 3.33u 0 3.331u {vdd_lv} 3.83u {vdd_lv} 3.831u 0 107.33u 0 107.331u {vdd_lv} 107.83u {vdd_lv} 107.831u 0 211.33u 0 211.331u {vdd_lv} 211.83u {vdd_lv} 211.831u 0 315.33u 0 315.331u {vdd_lv} 315.83u {vdd_lv} 315.831u 0)
vstore_b store_b_in 0 pwl(0 0 4.03u 0 4.031u {vdd_lv} 4.53u {vdd_lv} 4.531u 0 108.03u 0 108.031u {vdd_lv} 108.53u {vdd_lv} 108.531u 0 212.03u 0 212.031u {vdd_lv} 212.53u {vdd_lv} 212.531u 0 316.03u 0 316.031u {vdd_lv} 316.53u {vdd_lv} 316.531u 0)
vstim_a stim_a_in 0 pwl(0 0 5.03u 0 5.031u {vdd_lv} 105.03u {vdd_lv} 105.031u 0 109.03u 0 109.031u {vdd_lv} 209.03u {vdd_lv} 209.031u 0 213.03u 0 213.031u {vdd_lv} 313.03u {vdd_lv} 313.031u 0 317.03u 0 317.031u {vdd_lv} 417.03u {vdd_lv} 417.031u 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstore_a store_a store_a_in vdd_lv 0 sg13g2_buf_1
xstore_b store_b store_b_in vdd_lv 0 sg13g2_buf_1
xstim_a stim_a stim_a_in vdd_lv 0 sg13g2_buf_1
vlow low 0 0

xa vdd vdd_lv 0 out_a dac ibias_a clk_a rst_n store_a stim_a low low flag_a rubis
xb vdd vdd_lv 0 out_b dac ibias_b clk_b rst_n store_b low low low flag_b rubis

.control
save v(store_a) v(stim_a) v(flag_a) v(xa.p_smp) i(vsout) i(vsdac)
tran 1u 419u
let i_dac = i(vsdac)
let i_out = i(vsout)
let flag = v(flag_a)
let store = v(store_a)
let stim = v(stim_a)
let s1 = v(xa.p_smp)
set wr_singlescale
set wr_vecnames
wrdata cycles.dat i_dac i_out flag store s1 stim
.endc
.end
