production self-test: the whole logic event-driven around the driver's model, the test load and its level shifters as transistors

.include $ROOT/build/logic/rubis_logic_cosim.spice
.include $ROOT/build/logic/sg13g2_stdcell.spice
.include $ROOT/benches/sources.inc

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

* shared dac: 31 uA as another channel's code, 500 uA while the self-test asks for full
* scale; the bench's code switch, not part of the IP
iref ref 0 pwl(0 0 100n 0 200n 31u)
bfs ref 0 i = 469u / (1 + exp(-(v(dac_fs) - 0.5 * v(vdd_lv)) / 0.02))
xdac ref dac vdd bench_dac

* driver: the compiled model, storing while sdac is closed and sinking while s2 is. The
* .control section takes the corner's card (model/cards) in place of the defaults
.model driver rubis_model vlogic={vdd_lv}
.csparam deck_vdd={vdd}
.csparam deck_vdd_lv={vdd_lv}
ndriver out dac flag p_dac p_out vdd 0 driver

* production test loads behind their level shifters, as in the top level
xls_lo tl_lo_o en_lo en_lo_b vdd vdd_lv 0 rubis_ls
xls_hi tl_hi_o en_hi en_hi_b vdd vdd_lv 0 rubis_ls
xtestload out en_lo_b en_hi_b vdd rubis_testload

* electrode: only the test loads and 20 pF of wiring
cout out 0 20p

* 20 MHz clock inverted by an ideal source, running through the whole test
vclk clk_in 0 pulse(0 {vdd_lv} 200n 1n 1n 24n 50n)
eclk clk 0 vdd_lv clk_in 1

* reset, then one test_start; the user's own controls stay low
vrst rst_n_in 0 pwl(0 0 188n 0 189n {vdd_lv})
vstart start_in 0 pwl(0 0 1.03u 0 1.031u {vdd_lv} 1.33u {vdd_lv} 1.331u 0)
xrst rst_n rst_n_in vdd_lv 0 sg13g2_buf_1
xstart test_start start_in vdd_lv 0 sg13g2_buf_1
vlow low 0 0

xlogic clk rst_n low low low low test_start flag
+ p_smp p_bp p_dac p_out p_park p_wake tl_lo_o tl_hi_o dac_fs test_done test_pass vdd_lv 0 rubis_logic

.control
pre_osdi $ROOT/build/model/rubis.osdi
* the card of the corner at this supply and temperature, as altermod lines: the deck is not
* told its corner's name. A missing card leaves no script, and sourcing it stops the run
shell python3 $ROOT/scripts/model_cards.py alter-at $ROOT/model/cards $&deck_vdd $&deck_vdd_lv $temp driver card.ctl
source card.ctl
save v(out) v(flag) v(p_dac) v(p_out) v(tl_lo_o) v(tl_hi_o) v(dac_fs) v(test_done) v(test_pass) v(vdd_lv) i(vdd)
tran 10n 16u

* each pulse is read 1.75 us after s2 closes, inside the window where the logic compares the flag
meas tran v_logic find v(vdd_lv) at=15.9u
meas tran t_lo when v(p_out)=0.6 rise=1
meas tran t_hi when v(p_out)=0.6 rise=2
meas tran t_done when v(test_done)=0.6 rise=1
let t_lo_read = t_lo + 1.75u
let t_hi_read = t_hi + 1.75u
meas tran out_lo_v find v(out) at=$&t_lo_read
meas tran out_hi_v find v(out) at=$&t_hi_read
meas tran flag_lo_v find v(flag) at=$&t_lo_read
meas tran tl_lo_v find v(tl_lo_o) at=$&t_lo_read
meas tran tl_hi_v find v(tl_hi_o) at=$&t_hi_read
meas tran flag_hi_v find v(flag) at=$&t_hi_read
meas tran done_v find v(test_done) at=15.9u
meas tran pass_v find v(test_pass) at=15.9u

* logic levels as 0 or 1
let half = v_logic / 2
let flag_lo = 0
let flag_hi = 0
let low_load = 0
let high_load = 0
let done_bit = 0
let pass_bit = 0
if flag_lo_v > half
  let flag_lo = 1
end
if flag_hi_v > half
  let flag_hi = 1
end
if tl_lo_v > half
  let low_load = 1
end
if tl_hi_v > half
  let high_load = 1
end
if done_v > half
  let done_bit = 1
end
if pass_v > half
  let pass_bit = 1
end
let t_done_us = t_done * 1e6
echo "out_lo_v = $&out_lo_v"
echo "out_hi_v = $&out_hi_v"
echo "flag_lo = $&flag_lo"
echo "flag_hi = $&flag_hi"
echo "low_load = $&low_load"
echo "high_load = $&high_load"
echo "t_done_us = $&t_done_us"
echo "test_done = $&done_bit"
echo "test_pass = $&pass_bit"
.endc
.end
