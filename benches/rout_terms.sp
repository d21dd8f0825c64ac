rubis output resistance split into its terms: 500 uA stored, out at 1.5 V, small signal at 100 Hz
.option method=gear reltol=1e-4

* one core with its bench sources
xs x d p_smp p_smp_b p_bp p_bp_b vdd 0 vdd rubis_store
xc x d vc out dac p_out p_dac p_dac_b p_park vdd 0 rubis_cascode
xo vdn d vc ib vdd 0 rubis_ota
xv ibias vdn ib vdd 0 vdd 0 rubis_vdn
* wiring between the cells and to the pad, as in rubis_core (netlist/rubis.spice)
cwx x 0 20f
cwd d 0 20f
cwvc vc 0 10f
cwout out 0 50f
cwdac dac 0 20f
xpbref bref bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
ibref bref 0 1u
xpbias ibias bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xpdref dref dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cdref dref vdd 100p
xpdac dac dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cline dac 0 2p
idac dref 0 500u

vdd vdd 0 {vdd}
vsmp p_smp 0 {vdd}
vsmpb p_smp_b 0 0
vbp p_bp 0 {vdd}
vbpb p_bp_b 0 0
vdac p_dac 0 {vdd}
vdacb p_dac_b 0 0
vpout p_out 0 0
vpark p_park 0 0
vout out 0 dc 1.5 ac 1

* g held at its stored value in stimulation: rhold shorts it at dc, lhold opens it in .ac;
* cground grounds g in .ac (loop and M1 alone); ccancel takes the 0.5 fF wire estimate
* from x to g back out
vgstore vhold 0 0
rhold xs.g gh 1e16
lhold gh vhold 1e9
cground xs.g 0 1e-18
ccancel x xs.g 1e-18

.control
op
let vs = v(vdd)
set vsup = $&vs
let gstored = v(xs.g)
set gst = $&gstored

* stimulation
alter vsmp dc = 0
alter vsmpb dc = $vsup
alter vdac dc = 0
alter vdacb dc = $vsup
alter vpout dc = $vsup
alter rhold = 1
alter vgstore dc = $gst
op
let iout = -i(vout)
let herr = abs(v(xs.g) - $gst)
let iout_ua = iout*1e6
echo "i_out_ua = $&iout_ua"
echo "g_held_err_v = $&herr"

* all terms
ac lin 1 100 100
let y = real(-i(vout))
let gx = real(v(xs.g)/v(x))
let xo = real(v(x))
set y_all = $&y
set g_x = $&gx
set x_out = $&xo

* without the wire estimate
alter ccancel = -0.5f
ac lin 1 100 100
let y = real(-i(vout))
let gx = real(v(xs.g)/v(x))
set y_nowire = $&y
set g_x_nowire = $&gx

* g grounded: loop and M1 alone
alter cground = 1
ac lin 1 100 100
let y_loop = real(-i(vout))
let r1 = real(v(d)/(-i(vout)))
let y_all = $y_all
let y_nowire = $y_nowire
let g_x = $g_x
let g_x_nowire = $g_x_nowire
let x_out = $x_out
let a_ota = real(-v(vc)/v(d))
let x_d = real(v(x)/v(d))

let rout_all = 1e-6/y_all
let rout_loop = 1e-6/y_loop
let rout_wire = 1e-6/(y_all - y_nowire)
let rout_s1 = 1e-6/(y_nowire - y_loop)
let a_db = 20*log10(a_ota)
let r1_ohm = r1
let loop_factor = rout_loop*1e6/r1
echo "rout_all_mohm = $&rout_all"
echo "rout_loop_mohm = $&rout_loop"
echo "rout_wire_mohm = $&rout_wire"
echo "rout_s1_mohm = $&rout_s1"
echo "r1_ohm = $&r1_ohm"
echo "loop_factor = $&loop_factor"
echo "ota_gain_db = $&a_db"
echo "x_over_d = $&x_d"
echo "x_over_out = $&x_out"
let gx_ppm = g_x*1e6
let gxn_ppm = g_x_nowire*1e6
echo "g_over_x_ppm = $&gx_ppm"
echo "g_over_x_nowire_ppm = $&gxn_ppm"
.endc
.end
