* javal_bias: subthreshold beta multiplier with start-up and enable

.subckt javal_bias AVDD AVSS on_h on_hb nb pb

* BETA MULTIPLIER
* 0.5 uA a branch, and 4u/4u is the mirror unit of the buffer
mpa pb pb AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mpb nb pb AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mna nb nb AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mnb pb nb rs AVSS sg13_hv_nmos w=4u l=4u ng=1 m=8 as=1.52p ad=1.52p ps=8.76u pd=8.76u
xr rs AVSS AVSS rppd w=1u l=680u

* START-UP
* st is precharged to AVDD while disabled and on enable draws a kick from pb into nb, until msd pulls
* it down once nb carries current. The weak pull-up through mpu restarts the loop if AVDD ramps while
* enabled. The kick moves the same charge off pb as onto nb, so both mirror rails rise together and
* no buffer stage conducts ahead of the others. mst is long to keep the kick slow, because a hard kick
* overshoots both rails and the overdriven buffer pulls the held VOUT down at wake.
mst pb st sx AVSS sg13_hv_nmos w=0.3u l=10u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mse sx on_h nb AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
msc st on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mpu pu pu AVDD AVDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
msu st on_hb pu AVDD sg13_hv_pmos w=0.3u l=40u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
msd st nb AVSS AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* DISABLE
mofp pb on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mofn nb on_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
.ends javal_bias
