rubis output current noise at 31 uA in storage and stimulation, an estimate from .noise
.option method=gear reltol=1e-4
* klu breaks .noise
.option sparse

* core
xs x d p_smp p_smp_b p_bp p_bp_b vdd 0 vdd rubis_store
xc x d vc out dac p_out p_dac p_dac_b p_park vdd 0 rubis_cascode
xo vdn d vc ib vdd 0 rubis_ota
xv ibias vdn ib vdd 0 vdd 0 rubis_vdn

* bias: 1 uA from a pmos mirror
xpbref bref bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
ibref bref 0 1u
xpbias ibias bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* dac: pmos mirror with 2 pF of line, left on in stimulation so that dac does not float
xpdref dref dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cdref dref vdd 100p
idac dref 0 31u
xpdac dac dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cline dac 0 2p

* electrode: 4 kohm, noiseless so that only the driver's noise is read;
* hsense turns the output current into a voltage at 1 V/A
rload vdd outl 4k noisy=0
vsense outl out 0
hsense isense 0 vsense 1

* the noise input must carry an ac value or the analysis stops
vdd vdd 0 {vdd} ac 1
vsmp p_smp 0 0
vsmpb p_smp_b 0 0
vbp p_bp 0 0
vbpb p_bp_b 0 0
vdac p_dac 0 0
vdacb p_dac_b 0 0
vout p_out 0 0
vpark p_park 0 0

* g held at its stored value in stimulation: rhold closes the dc path and lhold opens
* it above a few hertz; both are noiseless
vgstore vhold 0 0
rhold xs.g gh 1e16 noisy=0
lhold gh vhold 1e11

* corner temperature for kT/C
btemp tcorner 0 v=temper

.control
let vsupply = @vdd[dc]
set vs = $&vsupply

* storage at 31 uA: S1, Sbp and Sdac on
alter vsmp dc = $vs
alter vbp dc = $vs
alter vdac dc = $vs
op
let gstored = v(xs.g)
set glow = $&gstored
let gplus = v(xs.g) + 1m
set glow_plus = $&gplus
let kelvin = v(tcorner) + 273.15
let cmem = @c.xs.xcmem.c1[capacitance]
let ktc = 1.380649e-23*kelvin/cmem
set ktc = $&ktc
let cmem_pf = 1e12*cmem
set cmem = $&cmem_pf

* stimulation: S1 and Sdac off, S2 on, g held; gm1 from a 1 mV step of g
alter vsmp dc = 0
alter vsmpb dc = $vs
alter vdac dc = 0
alter vdacb dc = $vs
alter vout dc = $vs
alter rhold = 1
alter vgstore dc = $glow_plus
op
let iplus = i(vsense)
set iplus = $&iplus
alter vgstore dc = $glow
op
let istim = i(vsense)
let gm1 = ($iplus - istim)/1m
set gm1 = $&gm1
set istim = $&istim

* run 1 reads the output current over the pulse band, run 2 the same over the 1 us
* window's band, run 3 g against b in storage (times gm1 in stimulation).
* 20 points a decade from 500 Hz: index 20 is 5 kHz, 60 is 500 kHz, 120 is 500 MHz.
* the trailing 1 of each noise line makes ngspice keep each device's noise vectors.
foreach run 1 2 3
  if $run = 1
    noise v(isense) vdd dec 20 500 500k 1
    setplot previous
    set band = pulse
    set last = 20
    set scale = 1
  end
  if $run = 2
    set band = window
    set last = 60
  end
  if $run = 3
    alter vsmp dc = $vs
    alter vsmpb dc = 0
    alter vdac dc = $vs
    alter vdacb dc = 0
    alter vout dc = 0
    alter rhold = 1e16
    noise v(xs.g, xs.b) vdd dec 20 500 500meg 1
    setplot previous
    set band = frozen
    set last = 120
    set scale = $gm1
  end

* power spectral density of each part; rest is what no part names (the caps' series
* resistors) and must stay near zero
  let s_m1 = onoise_n.xs.xm1.nsg13_hv_nmos^2
  let s_pair = onoise_n.xo.xmpinp.nsg13_hv_pmos^2 + onoise_n.xo.xmpinn.nsg13_hv_pmos^2
  let s_rppd = onoise_n.xv.xrvdn.nr1^2
  let s_ota = onoise_n.xo.xmpbias.nsg13_hv_pmos^2 + onoise_n.xo.xmptail.nsg13_hv_pmos^2
  let s_ota = s_ota + onoise_n.xo.xmnsink1.nsg13_hv_nmos^2 + onoise_n.xo.xmnsink2.nsg13_hv_nmos^2
  let s_ota = s_ota + onoise_n.xo.xmncas1.nsg13_hv_nmos^2 + onoise_n.xo.xmncas2.nsg13_hv_nmos^2
  let s_ota = s_ota + onoise_n.xo.xmpcas1.nsg13_hv_pmos^2 + onoise_n.xo.xmpcas2.nsg13_hv_pmos^2
  let s_ota = s_ota + onoise_n.xo.xmpmir1.nsg13_hv_pmos^2 + onoise_n.xo.xmpmir2.nsg13_hv_pmos^2
  let s_ota = s_ota + onoise_n.xo.xmpbn.nsg13_hv_pmos^2 + onoise_n.xo.xmnbn.nsg13_hv_nmos^2
  let s_ota = s_ota + onoise_n.xo.xmpbnc.nsg13_hv_pmos^2 + onoise_n.xo.xmnbnc1.nsg13_hv_nmos^2
  let s_ota = s_ota + onoise_n.xo.xmnbnc2.nsg13_hv_nmos^2 + onoise_n.xo.xmnbpc.nsg13_hv_nmos^2
  let s_ota = s_ota + onoise_n.xo.xmpbpc1.nsg13_hv_pmos^2 + onoise_n.xo.xmpbpc2.nsg13_hv_pmos^2
  let s_vdn = onoise_n.xv.xmnin.nsg13_hv_nmos^2 + onoise_n.xv.xmnota.nsg13_hv_nmos^2
  let s_vdn = s_vdn + onoise_n.xv.xmnvdn.nsg13_hv_nmos^2
  let s_vdn = s_vdn + onoise_n.xv.xmpvdn1.nsg13_hv_pmos^2 + onoise_n.xv.xmpvdn2.nsg13_hv_pmos^2
  let s_m3 = onoise_n.xc.xm3.nsg13_hv_nmos^2
  let s_sw = onoise_n.xs.xs1an.nsg13_hv_nmos^2 + onoise_n.xs.xs1ap.nsg13_hv_pmos^2
  let s_sw = s_sw + onoise_n.xs.xs1bn.nsg13_hv_nmos^2 + onoise_n.xs.xs1bp.nsg13_hv_pmos^2
  let s_sw = s_sw + onoise_n.xs.xmf.nsg13_hv_pmos^2 + onoise_n.xs.xmcs.nsg13_hv_pmos^2
  let s_sw = s_sw + onoise_n.xs.xmip.nsg13_hv_pmos^2 + onoise_n.xs.xmin.nsg13_hv_nmos^2
  let s_sw = s_sw + onoise_n.xs.xmap.nsg13_hv_pmos^2 + onoise_n.xs.xman.nsg13_hv_nmos^2
  let s_sw = s_sw + onoise_n.xs.xmbp.nsg13_hv_pmos^2 + onoise_n.xs.xmbn.nsg13_hv_nmos^2
  let s_sw = s_sw + onoise_n.xs.xsbp.nsg13_hv_nmos^2 + onoise_n.xs.xsbpdummy.nsg13_hv_nmos^2
  let s_sw = s_sw + onoise_n.xs.xdn.nsg13_hv_nmos^2 + onoise_n.xs.xdgn.nsg13_hv_nmos^2
  let s_sw = s_sw + onoise_n.xs.xdgp.nsg13_hv_pmos^2 + onoise_n.xs.xrgnb.nr1^2
  let s_sw = s_sw + onoise_n.xs.xrbg.nr1^2
  let s_sw = s_sw + onoise_n.xc.xs2.nsg13_hv_nmos^2 + onoise_n.xc.xsdacn.nsg13_hv_nmos^2
  let s_sw = s_sw + onoise_n.xc.xsdacp.nsg13_hv_pmos^2 + onoise_n.xc.xmpark.nsg13_hv_nmos^2
  let s_bench = onoise_n.xpbref.nsg13_hv_pmos^2 + onoise_n.xpbias.nsg13_hv_pmos^2
  let s_bench = s_bench + onoise_n.xpdref.nsg13_hv_pmos^2 + onoise_n.xpdac.nsg13_hv_pmos^2
  let s_all = onoise_spectrum^2
  let s_rest = s_all - s_m1 - s_pair - s_rppd - s_ota - s_vdn - s_m3 - s_sw - s_bench

  let s_est = s_m1 + s_pair + s_rppd + s_ota + s_vdn + s_m3

* trapezoids on the log grid up to index last, as rms output current
  let nlast = $last
  let nprev = nlast - 1
  set prev = $&nprev
  let df = frequency[1,$last] - frequency[0,$prev]
  foreach part m1 pair rppd ota vdn m3 sw bench rest all est
    let p = s_$part
    let pint = $scale^2*mean((p[1,$last] + p[0,$prev])*df)*nlast/2
    let pna = 1e9*sqrt(pint)
    echo "{$band}_{$part}_na = $&pna"
  end
  set est_{$band} = $&pint
end

* estimate: the channel's own devices in each band, plus S1's kT/C on Cmem
let istim = $istim
let ktc_a2 = $gm1^2*$ktc
let ktc_na = 1e9*sqrt(ktc_a2)
let pulse_pct = 300*sqrt($est_pulse + $est_frozen + ktc_a2)/istim
let window_pct = 300*sqrt($est_window + $est_frozen + ktc_a2)/istim
let istim_ua = 1e6*istim
let gm1_us = 1e6*$gm1
echo "i_stim_ua = $&istim_ua"
echo "gm1_us = $&gm1_us"
echo "cmem_pf = $cmem"
echo "ktc_na = $&ktc_na"
echo "pulse_3sigma_pct = $&pulse_pct"
echo "window_3sigma_pct = $&window_pct"
.endc
.end
