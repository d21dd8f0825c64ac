rubis switch on-resistance and pedestals
.option method=gear reltol=1e-4

vdd vdd 0 {vdd}
von on 0 {vdd}
voff off 0 0

* s1 and sbp: x swept, 10 uA out of g, 100 uA into b
xs1 xr dr on off on off vdd 0 vdd rubis_store
vxr xr 0 1
vdr dr 0 0.08
itestg xs1.g 0 10u
itestb 0 xs1.b 100u

* sdac: dac swept, 500 uA out of x, cascode parked
xc1 xd1 dd1 0 od1 dac1 off on off on vdd 0 rubis_cascode
vdac1 dac1 0 1
idac1 xd1 0 500u
vod1 od1 0 1.5
vdd1 dd1 0 0.08

* s2: out swept over the compliance range, 500 uA out of x; both sdac halves off
xc2 xd2 dd2 0 out2 dac2 on off on on vdd 0 rubis_cascode
vout2 out2 0 0.3
idrain2 xd2 0 500u
vdac2 dac2 0 1.5
vdd2 dd2 0 0.08

* pedestal: the core stores 31 uA from a pmos mirror with 2 pF of line;
* sbp off 200n, s1 off 250n, sdac off and park on 300n, sbp on 350n
xs2 xp dp smp smpb bp bpb vdd 0 vdd rubis_store
xc3 xp dp vcp outp dacp offg dacg dacbg park vdd 0 rubis_cascode
xo3 vdnp dp vcp ibp vdd 0 rubis_ota
xv3 ibiasp vdnp ibp vdd 0 vdd 0 rubis_vdn
xpbref bref bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
ibref bref 0 1u
xpbias ibiasp bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
xpdref dref dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cdref dref vdd 100p
idref dref 0 31u
xpdac dacp dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cline dacp 0 2p
rload vdd outp 4k
voffg offg 0 0
vsmp smpg 0 pwl(0 {vdd} 250n {vdd} 251n 0)
vsmpb smpbg 0 pwl(0 0 250n 0 251n {vdd})
vbp bpg 0 pwl(0 {vdd} 200n {vdd} 201n 0 350n 0 351n {vdd})
vbpb bpbg 0 pwl(0 0 200n 0 201n {vdd} 350n {vdd} 351n 0)
vdac dacgg 0 pwl(0 {vdd} 300n {vdd} 301n 0)
vdacb dacbgg 0 pwl(0 0 300n 0 301n {vdd})
vpark parkg 0 pwl(0 0 300n 0 301n {vdd})
r1 smpg smp 1k
r2 smpbg smpb 1k
r3 bpg bp 1k
r4 bpbg bpb 1k
r5 dacgg dacg 1k
r6 dacbgg dacbg 1k
r7 parkg park 1k

.control
dc vxr 0.7 2.0 0.01
let ron1 = (v(xr) - v(xs1.g))/10u
meas dc ron_s1 max ron1
meas dc vb_s1 find v(xs1.b) at=1.3
let ron_bp = vb_s1/100u
set ron_s1_ohm = $&ron_s1
set ron_sbp_ohm = $&ron_bp
dc vdac1 0.7 2.2 0.01
let rondac = (v(dac1) - v(xd1))/500u
meas dc ron_dac max rondac
set ron_sdac_ohm = $&ron_dac
dc vout2 0.1 0.5 0.01
let ron2 = (v(out2) - v(xd2))/500u
meas dc ron_s2 max ron2
set ron_s2_ohm = $&ron_s2
echo "ron_s1_ohm = $ron_s1_ohm"
echo "ron_sdac_ohm = $ron_sdac_ohm"
echo "ron_s2_ohm = $ron_s2_ohm"
echo "ron_sbp_ohm = $ron_sbp_ohm"

* pedestals: sbp's share is the residue left on b before s1 opens, s1's share the rest
tran 0.2n 450n
meas tran g0 find v(xs2.g) at=195n
meas tran b1 find v(xs2.b) at=245n
meas tran g1 find v(xs2.g) at=445n
let ped_sbp = -1000*b1
let ped_s1 = 1000*(g1 - g0) - ped_sbp
echo "ped_s1_mv = $&ped_s1"
echo "ped_sbp_mv = $&ped_sbp"
.endc
.end
