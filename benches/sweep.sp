arbeon temperature sweep up and down
.param ramp=10u cut=0 start=0
.include benches/fixture.spice
.include cells/arbeon_fe.spice
.option gear reltol=1e-4
.save v(vb) v(m0) v(m1)

.control
* Each point starts from the one before, so the comparators keep their state.
dc temp -30 105 0.1
wrdata sweep_up.txt v(vb) v(m0) v(m1)
dc temp 105 -30 -0.1
wrdata sweep_down.txt v(vb) v(m0) v(m1)
.endc
.end
