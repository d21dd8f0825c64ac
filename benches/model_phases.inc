* model bench: supplies and the phase pins of one storage and one stimulation, in the
* order of the phase generator (rtl/rubis_phase.sv) at 20 MHz: store at t_s (S1, Sbp and
* Sdac closed, vc parked for one more clock), Sbp opens at t_e, S1 50 ns later, Sdac
* 50 ns after that with vc parked, Sbp closes 50 ns later, S2 closes at t_st. Each pin
* comes from a 1 ns source edge through a kit buffer, as the logic would drive it.
* The deck sets t_s, t_e and t_st

* supplies, ramped so that the operating point is the unpowered one
vdd vdd 0 pwl(0 0 100n {vdd})
vlv vdd_lv 0 pwl(0 0 100n {vdd_lv})

vph_smp ph_smp 0 pwl(0 0 {t_s} 0 {t_s+1n} {vdd_lv} {t_e+50n} {vdd_lv} {t_e+51n} 0)
vph_bp ph_bp 0 pwl(0 0 100n {vdd_lv} {t_e} {vdd_lv} {t_e+1n} 0 {t_e+150n} 0 {t_e+151n} {vdd_lv})
vph_dac ph_dac 0 pwl(0 0 {t_s} 0 {t_s+1n} {vdd_lv} {t_e+100n} {vdd_lv} {t_e+101n} 0)
vph_out ph_out 0 pwl(0 0 {t_st} 0 {t_st+1n} {vdd_lv})
vph_park ph_park 0 pwl(0 0 100n {vdd_lv} {t_s+50n} {vdd_lv} {t_s+51n} 0 {t_e+100n} 0 {t_e+101n} {vdd_lv}
+ {t_st} {vdd_lv} {t_st+1n} 0)
xb_smp p_smp ph_smp vdd_lv 0 sg13g2_buf_1
xb_bp p_bp ph_bp vdd_lv 0 sg13g2_buf_1
xb_dac p_dac ph_dac vdd_lv 0 sg13g2_buf_1
xb_out p_out ph_out vdd_lv 0 sg13g2_buf_1
xb_park p_park ph_park vdd_lv 0 sg13g2_buf_1
