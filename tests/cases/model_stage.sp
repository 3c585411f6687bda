Class-C model at one drive and supply
.control
pre_osdi {osdi}
.endc
Vdrive drive 0 {drive}
Vsupply supply 0 {supply}
N1 drive supply i0 i1 i2 pout pae va angle clamp stage
.model stage pa_class_c {parameters}
.control
set num_threads=1
op
print v(i0) v(i1) v(i2) v(pout) v(pae) v(va) v(angle) v(clamp)
.endc
.end
