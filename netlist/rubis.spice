* rubis: one cathodic channel, top level, and rubis_top: the channel with its production
* self-test ahead of the phase generator (rtl/rubis_logic.sv). The logic's subcircuit
* (rubis_phase or rubis_logic) comes from the deck: kit transistors
* (build/logic/rubis_*.spice) or event-driven (build/logic/rubis_*_cosim.spice)

.subckt rubis_top vdd vdd_lv vss out dac ibias clk rst_n store stim tl_lo tl_hi test_start
+ flag dac_fs test_done test_pass
xlogic clk rst_n store stim tl_lo tl_hi test_start flag p_smp_lv p_bp_lv p_dac_lv p_out_lv
+ p_park_lv p_wake_lv tl_lo_o tl_hi_o dac_fs test_done test_pass vdd_lv vss rubis_logic
xcore vdd vdd_lv vss out dac ibias tl_lo_o tl_hi_o flag p_smp_lv p_bp_lv p_dac_lv p_out_lv
+ p_park_lv p_wake_lv rubis_core
.ends rubis_top


.subckt rubis vdd vdd_lv vss out dac ibias clk rst_n store stim tl_lo tl_hi flag
xphase clk rst_n store stim p_smp_lv p_bp_lv p_dac_lv p_out_lv p_park_lv p_wake_lv vdd_lv vss rubis_phase
xcore vdd vdd_lv vss out dac ibias tl_lo tl_hi flag p_smp_lv p_bp_lv p_dac_lv p_out_lv p_park_lv p_wake_lv
+ rubis_core
.ends rubis

* everything but the phase logic; benches with several channels run their logic together
.subckt rubis_core vdd vdd_lv vss out dac ibias tl_lo tl_hi flag p_smp_lv p_bp_lv p_dac_lv p_out_lv p_park_lv
+ p_wake_lv

* level shifters to vdd
xls_smp p_smp_lv p_smp p_smp_b vdd vdd_lv vss rubis_ls
xls_bp p_bp_lv p_bp p_bp_b vdd vdd_lv vss rubis_ls
xls_dac p_dac_lv p_dac p_dac_b vdd vdd_lv vss rubis_ls
xls_out p_out_lv p_out p_out_b vdd vdd_lv vss rubis_ls
xls_park p_park_lv p_park p_park_b vdd vdd_lv vss rubis_ls
xls_wake p_wake_lv p_wake p_wake_b vdd vdd_lv vss rubis_ls
xls_lo tl_lo en_lo en_lo_b vdd vdd_lv vss rubis_ls
xls_hi tl_hi en_hi en_hi_b vdd vdd_lv vss rubis_ls

* bias and regulation loop
xvdn ibias vdn ib_ota vdd vss p_wake p_wake_b rubis_vdn
xota vdn d vc ib_ota vdd vss rubis_ota
xstore x d p_smp p_smp_b p_bp p_bp_b vdd vss vf rubis_store
xtrickle vf p_wake_b vdd vss rubis_trickle
xcascode x d vc out dac p_out p_dac p_dac_b p_park vdd vss rubis_cascode

* wiring between the drawn cells and to the pad, which no layout draws yet: estimates for
* about 100 um of Metal2 between store, cascode and OTA, and the longer runs to the
* electrode's pad and the shared DAC line. The cells' own wiring comes from their extraction
cwx x vss 20f
cwd d vss 20f
cwvc vc vss 10f
cwout out vss 50f
cwdac dac vss 20f

* compliance flag and production test load
xflag vc flag_hv flag vdd vdd_lv vss rubis_flag
xtestload out en_lo_b en_hi_b vdd rubis_testload

.ends rubis_core
