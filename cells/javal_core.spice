* javal_core: storage pair, hold switches, trim array, buffer input pair

.subckt javal_core AVDD AVSS VCM VTGT VOUT VG
+ samp_h samp_hb guard_h guard_hb tgt_h tgt_hb read_h read_hb apply_h apply_hb
+ sel0_h sel0_hb sel1_h sel1_hb sel2_h sel2_hb sel3_h sel3_hb sel4_h sel4_hb
+ tail dp dn gtail gdrain

* STORAGE PAIR
* CF is four 1.25 pF units; its bottom plate sits on cfb so fb sees only the top plate
xcf1 fb cfb cap_cmim w=28.8u l=28.8u
xcf2 fb cfb cap_cmim w=28.8u l=28.8u
xcf3 fb cfb cap_cmim w=28.8u l=28.8u
xcf4 fb cfb cap_cmim w=28.8u l=28.8u
* CS matches CF plus the Cc path seen from fb, so equal leakage on fs and fb cancels in VOUT
xcs1 fs AVSS cap_cmim w=28.8u l=28.8u
xcs2 fs AVSS cap_cmim w=28.8u l=28.8u
xcs3 fs AVSS cap_cmim w=28.8u l=28.8u
xcs4 fs AVSS cap_cmim w=28.8u l=28.8u
xcs5 fs AVSS cap_cmim w=5.7u l=5.7u

* S_s: VCM to fs, T-switch with guarded middle node
mss_on1 VCM samp_h ms AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.23p ad=0.23p ps=2.0u pd=2.0u
mss_op1 VCM samp_hb ms AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.23p ad=0.23p ps=2.0u pd=2.0u
mss_on2 ms samp_h fs AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mss_op2 ms samp_hb fs AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
xcms ms AVSS cap_cmim w=25.8u l=25.8u
msg_n ms guard_h VG AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
msg_p ms guard_hb VG AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u

* S_b: VOUT to fb, mirror image of S_s
msb_on1 VOUT samp_h mb AVSS sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.23p ad=0.23p ps=2.0u pd=2.0u
msb_op1 VOUT samp_hb mb AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.23p ad=0.23p ps=2.0u pd=2.0u
msb_on2 mb samp_h fb AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
msb_op2 mb samp_hb fb AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
xcmb mb AVSS cap_cmim w=25.8u l=25.8u
mbg_n mb guard_h VG AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mbg_p mb guard_hb VG AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u

* t reset: VG to t, guarded the same way
mst_on1 VG samp_h mt AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mst_op1 VG samp_hb mt AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mst_on2 mt samp_h t AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mst_op2 mt samp_hb t AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
xcmt mt AVSS cap_cmim w=25.8u l=25.8u
mtg_n mt guard_h VG AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mtg_p mt guard_hb VG AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u

* S_tgt and S_read on the bottom plate of CF
* S_read is wide so its on-resistance with the cfb load stays far above the loop crossover
mtg_on VTGT tgt_h cfb AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.8u pd=2.8u
mtg_op VTGT tgt_hb cfb AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.8u pd=2.8u
mrd_on VOUT read_h cfb AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u
mrd_op VOUT read_hb cfb AVDD sg13_hv_pmos w=4u l=0.45u ng=1 as=1.52p ad=1.52p ps=8.8u pd=8.8u

* TRIM ARRAY
* binary units of 2 um x 2 um on t, offset plate of 16 units
xct0 t p0 cap_cmim w=2u l=2u m=1
xct1 t p1 cap_cmim w=2u l=2u m=2
xct2 t p2 cap_cmim w=2u l=2u m=4
xct3 t p3 cap_cmim w=2u l=2u m=8
xct4 t p4 cap_cmim w=2u l=2u m=16
xcto t po cap_cmim w=2u l=2u m=16
* Cc of 60 fF sets the step at 0.25 mV for VREF = 1.2 V
xcc fb t cap_cmim w=6.3u l=6.3u

* plate switches: a set bit rests on VTGT during sampling only, every other plate on AVSS
mp0_tn VTGT sel0_h p0 AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp0_tp VTGT sel0_hb p0 AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp0_g p0 sel0_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp1_tn VTGT sel1_h p1 AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp1_tp VTGT sel1_hb p1 AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp1_g p1 sel1_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp2_tn VTGT sel2_h p2 AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp2_tp VTGT sel2_hb p2 AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp2_g p2 sel2_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp3_tn VTGT sel3_h p3 AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp3_tp VTGT sel3_hb p3 AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp3_g p3 sel3_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp4_tn VTGT sel4_h p4 AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp4_tp VTGT sel4_hb p4 AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mp4_g p4 sel4_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
* offset plate: AVSS until the hold edge, then VOUT
mpo_g po apply_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mpo_on VOUT apply_h po AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u
mpo_op VOUT apply_hb po AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.4u pd=1.4u

* INPUT PAIR
* strong inversion (gm/ID near 8) so the buffer slews over 1 V/us with 1.6 pF of Miller capacitance
m1 dp fs tail AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u
m2 dn fb tail AVSS sg13_hv_nmos w=2u l=4u ng=1 as=0.76p ad=0.76p ps=4.8u pd=4.8u

* GUARD FOLLOWER INPUT
* the dummy puts the same inverted gate on fb as the follower device puts on fs
* long devices hold the systematic follower offset near 2 mV
mg1 gdrain fs gtail AVSS sg13_hv_nmos w=1.5u l=6u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u
mgd gtail fb gtail AVSS sg13_hv_nmos w=1.5u l=6u ng=1 as=0.57p ad=0.57p ps=3.76u pd=3.76u

.ends javal_core
