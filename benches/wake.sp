wake from sleep: one rubis_core, vc parked through the wake

.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/netlist/rubis.spice
.include $ROOT/benches/sources.inc

* supplies and bias ramp up over a microsecond, so that the operating point is all zero
vdd vdd 0 pwl(0 0 1u {vdd})
vlv vdd_lv 0 pwl(0 0 1u {vdd_lv})
vbench vdd_bench 0 pwl(0 0 1u {vdd})

* 1 uA of bias from a pmos mirror; about 0.5 mm of line, which rises to the source's rail
* while the channel's end of it is open
iref ref 0 pwl(0 0 0.5u 0 1.5u 1u)
xref ref ref vdd_bench vdd_bench sg13_hv_pmos w=4u l=4u ng=1 m=1
xout ibias_pin ref vdd_bench vdd_bench sg13_hv_pmos w=4u l=4u ng=1 m=1
cref ref vdd_bench 1p
vibias ibias_pin ibias 0
cbias ibias_pin 0 100f

* the shared dac at 31 uA, and the load
idac dacref 0 pwl(0 0 0.5u 0 1.5u 31u)
xdac dacref dac vdd_bench bench_dac
rload vdd_bench out 4k

* the case's phase pattern, 1 ns edges
vsmp p_smp_lv 0 pwl(PWL_SMP)
vbp p_bp_lv 0 pwl(PWL_BP)
vdac p_dac_lv 0 pwl(PWL_DAC)
vpark p_park_lv 0 pwl(PWL_PARK)
vwake p_wake_lv 0 pwl(PWL_WAKE)
vlow low 0 0
xc vdd vdd_lv 0 out dac ibias low low flag p_smp_lv p_bp_lv p_dac_lv low p_park_lv p_wake_lv rubis_core

.control
save v(xc.vdn) v(xc.vc) v(xc.d) i(vdd) i(vibias) PROBES
tran 50n STOP
let tail = abs(TAIL_IDS)
let fold_a = abs(FOLD_A_IDS)
let fold_b = abs(FOLD_B_IDS)
let vdn = v(xc.vdn)
let vc = v(xc.vc)
let d = v(xc.d)
let i_supply = -i(vdd)
let i_bias = i(vibias)
set wr_singlescale
set wr_vecnames
wrdata wake.dat vdn vc d tail fold_a fold_b i_supply i_bias
.endc
.end
