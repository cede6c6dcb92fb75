* javal_bandgap: current-mode bandgap for the internal refresh, its filters and the mode switches

* The last two ports are the core's VTGT and VCM inputs. SPICE folds case, so they cannot be named
* vtgt and vcm beside the pins VTGT and VCM, or ngspice joins both to the pins and leaves the core open.
.subckt javal_bandgap AVDD AVSS bg_on_h bg_on_hb bg_fast_h bg_fast_hb internal_h internal_hb
+ bgt0_h bgt0_hb bgt1_h bgt1_hb bgt2_h bgt2_hb bgt3_h bgt3_hb bgt4_h bgt4_hb bgt5_h bgt5_hb
+ VTGT VCM vtgt_sel vcm_sel

* CORE
* ea carries the single emitter and eb the eight through R0; R1 takes the CTAT share from each.
* All core and string resistors are rppd, whose 1.5 %um mismatch against the 5 %um of rhigh keeps
* R_a/R1 within 0.05 %, because a gain error trimmed out through R0 returns as drift.
xq1 AVSS AVSS ea pnpMPA a=2p p=6u
xq8 AVSS AVSS eq pnpMPA a=2p p=6u m=8
xr1a ea AVSS AVSS rppd w=0.5u l=2300u
xr1b eb AVSS AVSS rppd w=0.5u l=2300u
xr0 eb r0 AVSS rppd w=0.5u l=242u

* BG_TRIM
* binary segments of R0, code 32 leaves 31 units in series; one unit is about 1 mV at the 1.2 V tap
* The switches are wide so that their on-resistance, with its own temperature coefficient, stays
* under 0.1 % of R0.
xrt5 r0 rt5 AVSS rppd w=2u l=64u
xrt4 rt5 rt4 AVSS rppd w=2u l=32u
xrt3 rt4 rt3 AVSS rppd w=2u l=16u
xrt2 rt3 rt2 AVSS rppd w=2u l=8u
xrt1 rt2 rt1 AVSS rppd w=2u l=4u
xrt0 rt1 eq AVSS rppd w=2u l=2u
mst5 r0 bgt5_h rt5 AVSS sg13_hv_nmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mst4 rt5 bgt4_h rt4 AVSS sg13_hv_nmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mst3 rt4 bgt3_h rt3 AVSS sg13_hv_nmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mst2 rt3 bgt2_h rt2 AVSS sg13_hv_nmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mst1 rt2 bgt1_h rt1 AVSS sg13_hv_nmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mst0 rt1 bgt0_h eq AVSS sg13_hv_nmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u

* MIRROR
* unit 0.7u/35u at 0.2 uA, deep in strong inversion for matching; 1 uA a branch, 0.6 uA in the string
mpa ea pg AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 m=5 as=0.27p ad=0.27p ps=2.16u pd=2.16u
mpb eb pg AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 m=5 as=0.27p ad=0.27p ps=2.16u pd=2.16u
mpo v16 pg AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 m=3 as=0.27p ad=0.27p ps=2.16u pd=2.16u
mpt nt pg AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 as=0.27p ad=0.27p ps=2.16u pd=2.16u

* AMPLIFIER
* An NMOS pair lets the amplifier's own PMOS load set pg at the mirror's level on any AVDD. Its area
* is a compromise: eb sees about 165 kOhm, and a larger gate moves that pole under the crossover.
mna pg ea tail AVSS sg13_hv_nmos w=60u l=10u ng=1 as=22.8p ad=22.8p ps=120.8u pd=120.8u
mnb pd eb tail AVSS sg13_hv_nmos w=60u l=10u ng=1 as=22.8p ad=22.8p ps=120.8u pd=120.8u
* mirror units, so that pg and pd match at balance
mla pg pd AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 as=0.27p ad=0.27p ps=2.16u pd=2.16u
mlb pd pd AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 as=0.27p ad=0.27p ps=2.16u pd=2.16u
* the tail follows the core current; wide, because it has about 0.14 V at slow_cold
mnd nt nt AVSS AVSS sg13_hv_nmos w=20u l=4u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mnt tail nt AVSS AVSS sg13_hv_nmos w=20u l=4u ng=1 m=2 as=7.6p ad=7.6p ps=40.76u pd=40.76u
xcc pg AVDD cap_cmim w=18u l=18u

* START-UP
* st is precharged to AVDD while off. On bg_on it connects pg to kd, where a 20-unit replica of the
* mirror carries the current that R_k draws, so the core lands near its final current instead of being
* driven to the rail. msd lets go once ea is past diode turn-on, where the two branch voltages differ
* by tens of mV and the amplifier's offset cannot hold the core in its dead zone. The replica then
* carries nothing and mkr parks kd at AVDD, which also keeps kd from floating in an operating point.
msp st bg_on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
msd st ea AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
msip sk st AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
msin sk st AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mkd kd kd AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 m=20 as=0.27p ad=0.27p ps=2.16u pd=2.16u
mkp pg sk kd AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mkt kd sk kr AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mkr kd st AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
xrk kr ks AVSS rppd w=0.5u l=600u
mse ks bg_on_h AVSS AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u

* DISABLE
mop pg bg_on_h AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u

* STRING
xrb v16 v12 AVSS rppd w=0.5u l=1278u
xra v12 AVSS AVSS rppd w=0.5u l=3833u

* FILTER HOLD
* S_hold keeps the filter capacitor off the tap while the core starts and holds its charge between
* refreshes, because the tap's 2 MOhm source would otherwise take tens of us to recharge it. A mirror
* unit charges C_d once the core conducts, and S_hold closes when hr passes half of AVDD, 11 to 15 us
* after bg_on over the corners.
mhr hr pg AVDD AVDD sg13_hv_pmos w=0.7u l=35u ng=1 as=0.27p ad=0.27p ps=2.16u pd=2.16u
xcd hr AVSS cap_cmim w=36u l=36u
mhz hr bg_on_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mh1p holdb hr AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mh1n holdb hr AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mh2p hold holdb AVDD AVDD sg13_hv_pmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
mh2n hold holdb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
* small and long for little charge on the tap and little leakage off ft in sleep
msh v12 hold vh AVSS sg13_hv_nmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u
mshp v12 holdb vh AVDD sg13_hv_pmos w=0.5u l=1u ng=1 as=0.19p ad=0.19p ps=1.76u pd=1.76u

* FILTERS
* R_f times CF and the 4 pF on ft is 60 us; with the tap's own 1.5 MOhm the filter settles at 74 us
xrf vh ft AVSS rhigh w=0.5u l=2040u
mfn vh bg_fast_h ft AVSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
mfp vh bg_fast_hb ft AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xcf ft AVSS cap_cmim w=26u l=26u m=4
* In the external mode ft is tied to AVSS. Left floating, with vh, it gave every operating point of the
* macro an island that only junctions hold, and Newton's method and its stepping failed.
mfz ft internal_hb AVSS AVSS sg13_hv_nmos w=0.3u l=0.45u ng=1 as=0.11p ad=0.11p ps=1.36u pd=1.36u
* R_v times CS is 10 us, 25 us with the 1.6 V tap's own resistance
xrv v16 fc AVSS rhigh w=0.5u l=560u

* MODE SWITCHES
mitn ft internal_h vtgt_sel AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
mitp ft internal_hb vtgt_sel AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
micn fc internal_h vcm_sel AVSS sg13_hv_nmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
micp fc internal_hb vcm_sel AVDD sg13_hv_pmos w=2u l=0.45u ng=1 as=0.76p ad=0.76p ps=4.76u pd=4.76u
* 230 to 460 Ohm, under the pins' own 1 kOhm, so the external mode is left much as it was
mxtn VTGT internal_hb vtgt_sel AVSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
mxtp VTGT internal_h vtgt_sel AVDD sg13_hv_pmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
mxcn VCM internal_hb vcm_sel AVSS sg13_hv_nmos w=10u l=0.45u ng=1 as=3.8p ad=3.8p ps=20.76u pd=20.76u
mxcp VCM internal_h vcm_sel AVDD sg13_hv_pmos w=20u l=0.45u ng=1 as=7.6p ad=7.6p ps=40.76u pd=40.76u
.ends javal_bandgap
