* bench sources around the driver; not part of the IP

* shared DAC: PMOS mirror of the reference current into ref, 2 pF of line
.subckt bench_dac ref line vdd
xref ref ref vdd vdd sg13_hv_pmos w=400u l=1u ng=20 m=1
xout line ref vdd vdd sg13_hv_pmos w=400u l=1u ng=20 m=1
cline line 0 2p
* the reference is decoupled, as it would be on a chip; left bare, this node stalled the solver
cref ref vdd 1p
.ends bench_dac

* 1 uA bias from a PMOS mirror, with 1 pF of line as a bias line across an array would have.
* The channel opens its ibias input asleep, so a bare line rose to vdd in sleep and the solver
* stopped ("timestep too small" on ibias) where the phases bench woke the channel for its
* stimulation
.subckt bench_bias ibias vdd
iref ref 0 pwl(0 0 100n 0 200n 1u)
xref ref ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
xout ibias ref vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1
cref ref vdd 1p
cline ibias 0 1p
.ends bench_bias
