bandgap
.include ../cells/javal_bandgap.spice

* SUPPLIES
vdd AVDD 0 {vdd}
vdd_ref AVDD_ref 0 {vdd}

* CONTROLS
* Each control is a DC level for the static analyses in series with a PWL that is zero at t = 0 and
* gives the start-up transient its edges. A refresh from power-up starts at 2 us, the judged refresh
* at 230 us. S_fast, S_tgt and S_s close 16 us after bg_on, as the sequencer closes samp and tgt.
von_dc on_a 0 {vdd}
von_pw on_s on_a pwl(0 0 2u 0 2.005u {vdd} 200u {vdd} 200.005u 0 230u 0 230.005u {vdd})
ron on_s bg_on_h 1k
vonb_dc onb_a 0 0
vonb_pw onb_s onb_a pwl(0 0 2u 0 2.005u {-vdd} 200u {-vdd} 200.005u 0 230u 0 230.005u {-vdd})
ronb onb_s bg_on_hb 1k
vfast fast_s 0 pwl(0 0 18u 0 18.005u {vdd} 170u {vdd} 170.005u 0 246u 0 246.005u {vdd} 276u {vdd} 276.005u 0)
rfast fast_s bg_fast_h 1k
vfastb fastb_s 0 pwl(0 {vdd} 18u {vdd} 18.005u 0 170u 0 170.005u {vdd} 246u {vdd} 246.005u 0 276u 0 276.005u {vdd})
rfastb fastb_s bg_fast_hb 1k
vsamp_dc samp_a 0 {vdd}
vsamp_pw samp_s samp_a pwl(0 0 18u 0 18.005u {vdd} 198u {vdd} 198.005u 0 246u 0 246.005u {vdd})
rsamp samp_s samp_h 1k
vsampb_dc sampb_a 0 0
vsampb_pw sampb_s sampb_a pwl(0 0 18u 0 18.005u {-vdd} 198u {-vdd} 198.005u 0 246u 0 246.005u {-vdd})
rsampb sampb_s samp_hb 1k
vint int_s 0 {vdd}
rint int_s internal_h 1k
vintb intb_s 0 0
rintb intb_s internal_hb 1k

* BG_TRIM, code 32
vt0 t0 0 0
vt0b t0b 0 {vdd}
vt1 t1 0 0
vt1b t1b 0 {vdd}
vt2 t2 0 0
vt2b t2b 0 {vdd}
vt3 t3 0 0
vt3b t3b 0 {vdd}
vt4 t4 0 0
vt4b t4b 0 {vdd}
vt5 t5 0 {vdd}
vt5b t5b 0 0

* PINS
vpin_tgt tgt_src 0 1.2
rpin_tgt tgt_src pin_tgt 1k
cpin_tgt pin_tgt 0 10p
vpin_cm cm_src 0 1.6
rpin_cm cm_src pin_cm 1k
cpin_cm pin_cm 0 10p

* BANDGAP
xbg AVDD 0 bg_on_h bg_on_hb bg_fast_h bg_fast_hb internal_h internal_hb
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b pin_tgt pin_cm vtgt_sel vcm_sel javal_bandgap

* SAMPLING LOAD
* CF through S_tgt and CS through S_s. They start from the levels a read leaves on them, and the
* filter node from the tap, so that the refresh from power-up settles within the run.
xcf cf 0 cap_cmim w=57.7u l=57.7u
xtgt_n vtgt_sel samp_h cf 0 sg13_hv_nmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xtgt_p vtgt_sel samp_hb cf AVDD sg13_hv_pmos w=1u l=0.45u ng=1 as=0.38p ad=0.38p ps=2.76u pd=2.76u
xcs cs 0 cap_cmim w=60.5u l=60.5u
xs_n vcm_sel samp_h cs 0 sg13_hv_nmos w=0.6u l=0.45u ng=1 as=0.23p ad=0.23p ps=2.0u pd=2.0u
xs_p vcm_sel samp_hb cs AVDD sg13_hv_pmos w=0.6u l=0.45u ng=1 as=0.23p ad=0.23p ps=2.0u pd=2.0u
.ic v(xbg.ft)=1.197 v(vtgt_sel)=1.197 v(cf)=1.197 v(cs)=1.597 v(vcm_sel)=1.597

* LOOP GAIN
* The loop closes inside the cell, so it is not broken there. The same current goes into pg of the
* bandgap and of a copy whose amplifier inputs sit on 1 F; the copy keeps the operating point, and
* Blackman's formula gives T = Z_open/Z_closed - 1.
xref AVDD_ref 0 AVDD_ref 0 0 AVDD_ref AVDD_ref 0
+ t0 t0b t1 t1b t2 t2b t3 t3b t4 t4b t5 t5b pin_tgt pin_cm vtgt_ref vcm_ref javal_bandgap
cref_a xref.ea 0 1
cref_b xref.eb 0 1
iprobe 0 xbg.pg dc 0 ac 0
iprobe_ref 0 xref.pg dc 0 ac 0

* OPERATING POINTS
* The core has a second, dead operating point. A bench current into ea, swept down to zero, keeps
* the solver on the working one at each temperature of the sweep.
ihelp 0 xbg.ea dc 0
btemp tmon_b 0 v=temper
.nodeset v(xbg.pg)={vdd-1.5} v(xbg.ea)=0.71 v(xbg.eb)=0.71 v(xbg.v12)=1.2 v(xbg.v16)=1.6 v(xbg.hold)={vdd} v(xbg.hr)={vdd}
.nodeset v(xref.pg)={vdd-1.5} v(xref.ea)=0.71 v(xref.eb)=0.71 v(xref.v12)=1.2 v(xref.v16)=1.6 v(xref.hold)={vdd} v(xref.hr)={vdd}

* NOISE
vnin nin 0 dc 0 ac 1
* one poly resistor of each kind and an ideal one, to check that the kit's resistors make noise
ichk_p 0 chk_p dc 1n
xchk_p chk_p 0 0 rppd w=0.5u l=1000u
ichk_h 0 chk_h dc 1n
xchk_h chk_h 0 0 rhigh w=0.5u l=300u
ichk_i 0 chk_i dc 1n
rchk_i chk_i 0 500k

.control
* a failed measure keeps its old value, so each one starts from this mark and is checked
let missing = 1e30

* OPERATING POINT AT CODE 32
op
let vsupply = v(AVDD)
set vsupply = "$&vsupply"
let tcorner = v(tmon_b)
set tcorner = "$&tcorner"
let tap12_v = v(xbg.v12)
let tap16_v = v(xbg.v16)
set tap_ref = "$&tap12_v"
if v(xbg.ea) < 0.5 | abs(tap12_v - 1.2) > 0.1 | v(xref.ea) < 0.5 | abs(v(xref.v12) - 1.2) > 0.1
  echo "operating point not in the working state: tap $&tap12_v V"
  quit 1
end
echo "tap12_v = $&tap12_v"
echo "tap16_v = $&tap16_v"
let r_vec = v(chk_p)/1n
set r_p = "$&r_vec"
let r_vec = v(chk_h)/1n
set r_h = "$&r_vec"
let r_vec = v(chk_i)/1n
set r_i = "$&r_vec"

* LOOP GAIN
alter iprobe acmag = 1
alter iprobe_ref acmag = 1
ac dec 40 10 100meg
let loop = v(xref.pg)/v(xbg.pg) - 1
let loop_mag = abs(loop)
let loop_ph = 180 + cph(loop)*180/pi
let loop_db = db(loop)
let loop_ugf_hz = missing
let phase_margin_deg = missing
let loop_dc_gain_db = missing
meas ac loop_ugf_hz when loop_mag=1 fall=1
meas ac phase_margin_deg find loop_ph at=loop_ugf_hz
meas ac loop_dc_gain_db find loop_db at=10
if loop_ugf_hz ge missing | phase_margin_deg ge missing | loop_dc_gain_db ge missing
  echo "loop gain measure failed"
  quit 1
end
alter iprobe acmag = 0
alter iprobe_ref acmag = 0

* NOISE
* spot noise of the tap, then the filtered vtgt with S_fast open and CF on it, 1 Hz to 10 MHz
noise v(xbg.v12) vnin dec 1 1k 100k
setplot previous
let density = onoise_spectrum[0]*1e6
set noise_1k = "$&density"
let density = onoise_spectrum[1]*1e6
set noise_10k = "$&density"
let density = onoise_spectrum[2]*1e6
set noise_100k = "$&density"
echo "tap_noise_1khz_uv = $noise_1k"
echo "tap_noise_10khz_uv = $noise_10k"
echo "tap_noise_100khz_uv = $noise_100k"
noise v(vtgt_sel) vnin dec 20 1 10meg
let vtgt_noise_uv_rms = onoise_total*1e6
echo "vtgt_noise_uv_rms = $&vtgt_noise_uv_rms"

* density squared over R, kit resistors against the ideal one at the same temperature
noise v(chk_p) vnin dec 1 1k 10k
setplot previous
let density = onoise_spectrum[0]
set n_p = "$&density"
noise v(chk_h) vnin dec 1 1k 10k
setplot previous
let density = onoise_spectrum[0]
set n_h = "$&density"
noise v(chk_i) vnin dec 1 1k 10k
setplot previous
let density = onoise_spectrum[0]
set n_i = "$&density"
let rppd_noise_ratio = ($n_p^2/$r_p)/($n_i^2/$r_i)
let rhigh_noise_ratio = ($n_h^2/$r_h)/($n_i^2/$r_i)
echo "rppd_noise_ratio = $&rppd_noise_ratio"
echo "rhigh_noise_ratio = $&rhigh_noise_ratio"

* TEMPERATURE
* 0 to 70 C at code 32, then at the code that trims the tap to 1.2 V at 27 C from reads at codes 32
* and 16. Results are kept in variables, because each sweep opens a new plot.
foreach pass 0 1
  set tap_min = 10
  set tap_max = 0
  foreach t 0 5 10 15 20 25 30 35 40 45 50 55 60 65 70
    option temp=$t
    dc ihelp 300n 0 -50n
    let tap = v(xbg.v12)[length(v(xbg.v12)) - 1]
    let emitter = v(xbg.ea)[length(v(xbg.ea)) - 1]
    if emitter < 0.5 | abs(tap - 1.2) > 0.1
      echo "operating point not in the working state at $t C"
      quit 1
    end
    if tap < $tap_min
      set tap_min = "$&tap"
    end
    if tap > $tap_max
      set tap_max = "$&tap"
    end
    if $pass = 0
      if $t = 0
        echo "tap12_0c_v = $&tap"
      end
      if $t = 70
        echo "tap12_70c_v = $&tap"
      end
    end
  end
  let box = ($tap_max - $tap_min)*1e3
  if $pass = 0
    echo "box_mv = $&box"
    option temp=27
    dc ihelp 300n 0 -50n
    let tap = v(xbg.v12)[length(v(xbg.v12)) - 1]
    set tap_32 = "$&tap"
    echo "tap12_27c_v = $tap_32"
    alter vt4 dc = $vsupply
    alter vt4b dc = 0
    alter vt5 dc = 0
    alter vt5b dc = $vsupply
    dc ihelp 300n 0 -50n
    let tap = v(xbg.v12)[length(v(xbg.v12)) - 1]
    let step = ($tap_32 - tap)/16
    let code = floor(32 + (1.2 - $tap_32)/step + 0.5)
    if code < 0
      let code = 0
    end
    if code > 63
      let code = 63
    end
    let step_mv = step*1e3
    echo "trim_code = $&code"
    echo "trim_step_mv = $&step_mv"
    let rest = code
    foreach bit 5 4 3 2 1 0
      let weight = 2^$bit
      let bit_set = floor(rest/weight)
      let rest = rest - bit_set*weight
      let level = bit_set*$vsupply
      let level_b = $vsupply - level
      set level = "$&level"
      set level_b = "$&level_b"
      set rest = "$&rest"
      alter vt$bit dc = $level
      alter vt{$bit}b dc = $level_b
      let rest = $rest
    end
    dc ihelp 300n 0 -50n
    let tap = v(xbg.v12)[length(v(xbg.v12)) - 1]
    echo "tap12_trim_27c_v = $&tap"
  else
    echo "box_trim_mv = $&box"
  end
end

* back to code 32 and the corner's temperature
foreach bit 0 1 2 3 4
  alter vt$bit dc = 0
  alter vt{$bit}b dc = $vsupply
end
alter vt5 dc = $vsupply
alter vt5b dc = 0
option temp=$tcorner

* START-UP
alter von_dc dc = 0
alter vonb_dc dc = $vsupply
alter vsamp_dc dc = 0
alter vsampb_dc dc = $vsupply
save v(xbg.v12) v(vtgt_sel) v(xbg.hold) i(vdd)
tran 10n 330u 0 20n
let first_end = missing
let on_avg = missing
let off_avg = missing
meas tran first_end find v(xbg.v12) at=196u
meas tran on_avg avg i(vdd) from=310u to=330u
meas tran off_avg avg i(vdd) from=215u to=229u
if first_end ge missing | on_avg ge missing | off_avg ge missing
  echo "start-up measure failed"
  quit 1
end
* the first refresh must leave the filter charged to the tap for the second to be judged
if abs(first_end - $tap_ref) > 1m
  echo "the refresh from power-up did not settle: tap $&first_end V"
  quit 1
end
let on_current_ua = -on_avg*1e6
let off_current_na = -off_avg*1e9
echo "on_current_ua = $&on_current_ua"
echo "off_current_na = $&off_current_na"

* Start-up is bg_on to the last time the tap leaves 1 mV of its operating point before S_hold
* closes; a tap outside that band when S_hold closes fails the row with 99 us.
let err = abs(v(xbg.v12) - $tap_ref) - 1m
let hold_at = missing
let err_at_hold = missing
let last_out = missing
meas tran hold_at when v(xbg.hold)=1.5 rise=2
if hold_at ge missing
  echo "S_hold did not close"
  quit 1
end
let hold_edge = hold_at - 0.2u
meas tran err_at_hold find err at=hold_edge
meas tran last_out when err=0 cross=last from=230u to=hold_edge
if err_at_hold ge missing | last_out ge missing
  echo "start-up measure failed"
  quit 1
end
let hold_delay_us = (hold_at - 230u)*1e6
echo "hold_delay_us = $&hold_delay_us"
if err_at_hold gt 0
  let startup_us = 99
else
  let startup_us = (last_out - 230u)*1e6
end
echo "startup_us = $&startup_us"

* filtered vtgt against the tap's operating point, 10, 20, 30, 76 and 100 us after bg_on; S_fast is
* closed from 16 to 46 us
let vt_10 = missing
let vt_20 = missing
let vt_30 = missing
let vt_76 = missing
let vt_100 = missing
meas tran vt_10 find v(vtgt_sel) at=240u
meas tran vt_20 find v(vtgt_sel) at=250u
meas tran vt_30 find v(vtgt_sel) at=260u
meas tran vt_76 find v(vtgt_sel) at=306u
meas tran vt_100 find v(vtgt_sel) at=330u
if vt_10 ge missing | vt_20 ge missing | vt_30 ge missing | vt_76 ge missing | vt_100 ge missing
  echo "vtgt measure failed"
  quit 1
end
let vtgt_10us_mv = (vt_10 - $tap_ref)*1e3
let vtgt_20us_mv = (vt_20 - $tap_ref)*1e3
let vtgt_30us_mv = (vt_30 - $tap_ref)*1e3
let vtgt_76us_mv = (vt_76 - $tap_ref)*1e3
let vtgt_100us_mv = (vt_100 - $tap_ref)*1e3
echo "vtgt_10us_mv = $&vtgt_10us_mv"
echo "vtgt_20us_mv = $&vtgt_20us_mv"
echo "vtgt_30us_mv = $&vtgt_30us_mv"
echo "vtgt_76us_mv = $&vtgt_76us_mv"
echo "vtgt_100us_mv = $&vtgt_100us_mv"
.endc
.end
