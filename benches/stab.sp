rubis loop stability by middlebrook double injection
.option method=gear reltol=1e-4

* one core with its bench sources; vca/vcb break vc (ota side, cascode side),
* xc/xs break x (cascode side, store side), dref is the dac mirror's reference
.subckt loop vca vcb xc xs out dref p_smp p_smp_b p_bp p_bp_b p_dac p_dac_b p_out p_park vdd
xs xs d p_smp p_smp_b p_bp p_bp_b vdd 0 vdd rubis_store
xc xc d vcb out dac p_out p_dac p_dac_b p_park vdd 0 rubis_cascode
xo vdn d vca ib vdd 0 rubis_ota
xv ibias vdn ib vdd 0 vdd 0 rubis_vdn
* wiring between the cells and to the pad, as in rubis_core (netlist/rubis.spice); the x
* and vc wires split across the breaks
cwxs xs 0 10f
cwxc xc 0 10f
cwd d 0 20f
cwvca vca 0 5f
cwvcb vcb 0 5f
cwout out 0 50f
cwdac dac 0 20f

* bias: 1 uA from a pmos mirror
xpbref bref bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1
ibref bref 0 1u
xpbias ibias bref vdd vdd sg13_hv_pmos w=4u l=4u ng=1

* dac: pmos mirror with 2 pF of line
xpdref dref dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cdref dref vdd 100p
xpdac dac dref vdd vdd sg13_hv_pmos w=100u l=2u ng=10
cline dac 0 2p

* electrode load
rload vdd out 4k

.ends

vdd vdd 0 {vdd}
vsmp p_smp 0 0
vsmpb p_smp_b 0 0
vbp p_bp 0 0
vbpb p_bp_b 0 0
vdac p_dac 0 0
vdacb p_dac_b 0 0
vout p_out 0 0
vpark p_park 0 0
vgstore vhold 0 0

* g held at its stored value in stimulation: rhold shorts it at dc, lhold opens it in .ac;
* cinner grounds g in .ac to measure the inner loop alone
rhold_a xa.xs.g gh_a 1e16
lhold_a gh_a vhold 1e9
cinner_a xa.xs.g 0 1e-18
rhold_b xb.xs.g gh_b 1e16
lhold_b gh_b vhold 1e9
cinner_b xb.xs.g 0 1e-18

* copy a takes the voltage injections, copy b the current injections
xa vca_a vcb_a xc_a xs_a out_a dref_a p_smp p_smp_b p_bp p_bp_b p_dac p_dac_b p_out p_park vdd loop
vinjc_a vcb_a vca_a dc 0 ac 0
vinjx_a xs_a xc_a dc 0 ac 0
idac_a dref_a 0 0

xb vca_b vcb_b xc_b xs_b out_b dref_b p_smp p_smp_b p_bp p_bp_b p_dac p_dac_b p_out p_park vdd loop
vinjc_b vcb_b vca_b dc 0 ac 0
vinjx_b xs_b xc_b dc 0 ac 0
iinjc_b 0 vcb_b dc 0 ac 0
iinjx_b 0 xs_b dc 0 ac 0
idac_b dref_b 0 0

.control
* supply read from its source, since an op with every switch open has no loop to settle it
let vsupply = @vdd[dc]
set vs = $&vsupply
set pm_sfc = -1
set pm_sfx = -1
set pm_slc = -1
set pm_slx = -1
set pm_tf = -1
set pm_tl = -1
set pm_in = -1

* storage, 500 uA
alter vsmp dc = $vs
alter vbp dc = $vs
alter vdac dc = $vs
alter idac_a dc = 500u
alter idac_b dc = 500u
op
let gstored = v(xa.xs.g)
set gfs = $&gstored
alter vinjc_a acmag = 1
alter iinjc_b acmag = 1
ac dec 20 1k 1g
let tv = -v(vca_a)/v(vcb_a)
let ti = i(vinjc_b)/(1 - i(vinjc_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_store_fs.dat tdb tph
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_sfc = $&pmc
    set f_sfc = $&fmhz
  end
end
alter vinjc_a acmag = 0
alter iinjc_b acmag = 0
alter vinjx_a acmag = 1
alter iinjx_b acmag = 1
ac dec 20 1k 1g
let tv = -v(xc_a)/v(xs_a)
let ti = i(vinjx_b)/(1 - i(vinjx_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_sfx = $&pmc
    set f_sfx = $&fmhz
  end
end
alter vinjx_a acmag = 0
alter iinjx_b acmag = 0

* inner loop alone, 500 uA
alter cinner_a = 1
alter cinner_b = 1
alter vinjc_a acmag = 1
alter iinjc_b acmag = 1
ac dec 20 1k 1g
let tv = -v(vca_a)/v(vcb_a)
let ti = i(vinjc_b)/(1 - i(vinjc_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_in = $&pmc
    set f_in = $&fmhz
  end
end
alter vinjc_a acmag = 0
alter iinjc_b acmag = 0
alter cinner_a = 1e-18
alter cinner_b = 1e-18

* storage, 31 uA
alter idac_a dc = 31u
alter idac_b dc = 31u
op
let gstored = v(xa.xs.g)
set glow = $&gstored
alter vinjc_a acmag = 1
alter iinjc_b acmag = 1
ac dec 20 1k 1g
let tv = -v(vca_a)/v(vcb_a)
let ti = i(vinjc_b)/(1 - i(vinjc_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_store_low.dat tdb tph
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_slc = $&pmc
    set f_slc = $&fmhz
  end
end
alter vinjc_a acmag = 0
alter iinjc_b acmag = 0
alter vinjx_a acmag = 1
alter iinjx_b acmag = 1
ac dec 20 1k 1g
let tv = -v(xc_a)/v(xs_a)
let ti = i(vinjx_b)/(1 - i(vinjx_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_slx = $&pmc
    set f_slx = $&fmhz
  end
end
alter vinjx_a acmag = 0
alter iinjx_b acmag = 0

* stimulation into 4 kohm, g held at the stored value
alter vsmp dc = 0
alter vsmpb dc = $vs
alter vdac dc = 0
alter vdacb dc = $vs
alter vout dc = $vs
alter rhold_a = 1
alter rhold_b = 1
alter idac_a dc = 500u
alter idac_b dc = 500u
alter vgstore dc = $gfs
op
let herr = abs(v(xa.xs.g) - $gfs)
set gerr_fs = $&herr
alter vinjc_a acmag = 1
alter iinjc_b acmag = 1
ac dec 20 1k 1g
let tv = -v(vca_a)/v(vcb_a)
let ti = i(vinjc_b)/(1 - i(vinjc_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_stim_fs.dat tdb tph
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_tf = $&pmc
    set f_tf = $&fmhz
  end
end
alter idac_a dc = 31u
alter idac_b dc = 31u
alter vgstore dc = $glow
op
let herr = abs(v(xa.xs.g) - $glow)
set gerr_low = $&herr
ac dec 20 1k 1g
let tv = -v(vca_a)/v(vcb_a)
let ti = i(vinjc_b)/(1 - i(vinjc_b))
let t = (tv*ti - 1)/(tv + ti + 2)
let tdb = db(t)
let tph = 180/pi*cph(t)
wrdata loop_stim_low.dat tdb tph
let fc = -1
let phc = 1000
meas ac fc when tdb=0 fall=1
meas ac phc find tph when tdb=0 fall=1
if fc > 0
  if phc < 1000
    let pmc = 180 + phc
    let fmhz = fc/1e6
    set pm_tl = $&pmc
    set f_tl = $&fmhz
  end
end

* the lower margin of each case; a failed measure leaves -1 and prints nothing
if $pm_sfc > 0
  if $pm_sfx > 0
    if $pm_sfc < $pm_sfx
      echo "pm_store_fs_deg = $pm_sfc"
    else
      echo "pm_store_fs_deg = $pm_sfx"
    end
  end
end
if $pm_slc > 0
  if $pm_slx > 0
    if $pm_slc < $pm_slx
      echo "pm_store_low_deg = $pm_slc"
    else
      echo "pm_store_low_deg = $pm_slx"
    end
  end
end
* a stimulation point whose op lost the held g is no measurement
if $gerr_fs > 1e-3
  set pm_tf = -1
end
if $gerr_low > 1e-3
  set pm_tl = -1
end
if $pm_tf > 0
  echo "pm_stim_fs_deg = $pm_tf"
end
if $pm_tl > 0
  echo "pm_stim_low_deg = $pm_tl"
end
if $pm_in > 0
  echo "pm_inner_deg = $pm_in"
  echo "ugf_inner_mhz = $f_in"
end
.endc
.end
