* javal_buffer: folded cascode, class-AB output, switched Miller compensation, guard follower

.subckt javal_buffer AVDD AVSS on_h on_hb samp_h samp_hb nb pb tail dp dn gtail gdrain VG VOUT

* ENABLE
* the buffer keeps its own mirror gates so it can sleep while the bias runs
mnbn nb on_h nbl AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mnbp nb on_hb nbl AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mnbo nbl on_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mpbn pb on_h pbl AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mpbp pb on_hb pbl AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mpbo pbl on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u

* FIRST STAGE
* tail and folding sources are 4 bias units each, the pair sits in the core
mt tail nbl AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mp1a dp pbl AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mp1b dn pbl AVDD AVDD sg13_hv_pmos w=4u l=4u ng=1 m=4 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mp2a gp vcp dp AVDD sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mp2b ma vcp dn AVDD sg13_hv_pmos w=4u l=1u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* The mirror is narrow for a low gm, because its current noise reaches fb in sampling. Lengthening it
* instead lowers its pole and cost 3 degrees of read-loop margin at 50 pF.
* Each side is two 0.5 um halves, drawn in common centroid.
mn3 ma ma AVSS AVSS sg13_hv_nmos w=0.5u l=8u ng=1 m=2 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mn4 gn ma AVSS AVSS sg13_hv_nmos w=0.5u l=8u ng=1 m=2 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* cascode gate, a long diode so the folding sources keep about 0.3 V
mcb vcp vcp AVDD AVDD sg13_hv_pmos w=1u l=16u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mcbs vcp nbl AVSS AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u

* CLASS-AB CONTROL
* mpo/mrp1 and mno/mrn1 are 40:1, and mabp and mabn are two units of their replicas' size, as drawn
* in common centroid with them. A single 2 um device draws 2.4 uA less quiescent current at tt,
* through its narrow-width effect, so the ratio is then not the drawn one.
* The replica sources mrps and mrns are 1.8 um, a tenth under half a bias unit. The quiescent current
* goes about with the square of theirs, and at 2 um the output stage drew 11.8 uA at tt, which left no room
* for the counting sequencer while the macro refreshes. At 1.8 um it draws about 9.5 uA.
* the PMOS control device and its replica sit in their own wells, so body effect matches
mabp gn vabp gp gp sg13_hv_pmos w=1u l=1u ng=1 m=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mabn gp vabn gn AVSS sg13_hv_nmos w=1u l=1u ng=1 m=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mrp1 kp kp AVDD AVDD sg13_hv_pmos w=5u l=0.5u ng=1 as=1.9p ad=1.9p ps=10.76u pd=10.76u
mrp2 vabp vabp kp kp sg13_hv_pmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mrps vabp nbl AVSS AVSS sg13_hv_nmos w=1.8u l=4u ng=1 as=0.684p ad=0.684p ps=4.36u pd=4.36u
mrn1 kn kn AVSS AVSS sg13_hv_nmos w=2u l=0.5u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mrn2 vabn vabn kn AVSS sg13_hv_nmos w=1u l=1u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mrns vabn pbl AVDD AVDD sg13_hv_pmos w=1.8u l=4u ng=1 as=0.684p ad=0.684p ps=4.36u pd=4.36u

* OUTPUT STAGE
mpo VOUT gp AVDD AVDD sg13_hv_pmos w=200u l=0.5u ng=10 as=76p ad=76p ps=400.76u pd=400.76u
mno VOUT gn AVSS AVSS sg13_hv_nmos w=80u l=0.5u ng=8 as=30.4p ad=30.4p ps=160.76u pd=160.76u
* At wake the class-AB pair moves charge from gp, parked at AVDD, onto gn, parked at AVSS. xcgn
* (0.15 pF) evens the two gate charges, so both gates reach their quiescent levels together before
* the loop runs. Without it gn arrives first and mno pulls the held VOUT down.
* m counts the connected units of the drawn array; the rest are spares with both plates on AVSS
xcgn gn AVSS cap_cmim w=3.5u l=3.5u m=8

* COMPENSATION
* rppd zero resistors for phase lead at 50 pF
* The extra pair is switched in while sampling to narrow that loop and the noise it freezes on fb.
* Open, the outer plates rest on AVDD and AVSS and the shared inner plate xq on VG (VCM). That leaves
* each capacitor within 0.6 V of its sampling voltage, against 1.1 V when both plates sat on VOUT, so
* closing the pair dumps less charge on gp and gn and the refresh still settles within the 16 us window.
* VOUT sees neither plate while open, so the wake slew kicks no node and the read loop does not see the
* pair. The parked pair loads VG, which slows the guard follower in read to about 30 kHz.
xcmp zp VOUT cap_cmim w=23u l=23u
xcmn zn VOUT cap_cmim w=23u l=23u
xrzp gp zp AVDD rppd w=1u l=300u
xrzn gn zn AVSS rppd w=1u l=300u
* 5.8 pF each, the most that settles to 3 uV, a tenth of kT/C, in 16 us at slow_cold. The two must
* stay equal, because unequal plates turn the common-mode bias noise of the folding sources into
* output noise.
xcxp xp xq cap_cmim w=31u l=31u m=4
xcxn xn xq cap_cmim w=31u l=31u m=4
msxp xp samp_hb gp AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
msxn xn samp_h gn AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* xq carries both Miller currents, so its gate is twice the width of msxp
msqn xq samp_h VOUT AVSS sg13_hv_nmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
msqp xq samp_hb VOUT AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
* parking switches hold DC only, so they are small
mrxp xp samp_h AVDD AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mrxn xn samp_hb AVSS AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mrqn xq samp_hb VG AVSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mrqp xq samp_h VG AVDD sg13_hv_pmos w=0.5u l=0.45u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* POWER-DOWN
mogp gp on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mogn gn on_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
movp vabp on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
movn vabn on_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
movc vcp on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u

* GUARD FOLLOWER
* mg1 in the core is the fs input; mg2 closes the follower on VG
mg2 VG VG gtail AVSS sg13_hv_nmos w=1.5u l=6u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
mgt gtail nbl AVSS AVSS sg13_hv_nmos w=4u l=4u ng=1 as=1.52p ad=1.52p ps=8.76u pd=8.76u
mgl1 gdrain gdrain AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mgl2 VG gdrain AVDD AVDD sg13_hv_pmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mgo gdrain on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
.ends javal_buffer
