* Shared testbench circuit: reference sources, output load, trim ties and the macro.
* A testbench adds the supplies AVDD and DVDD, vcm_src, vtgt_src, the ten phase nets and the parameters code,
* bgcode and cload.

* VCM and VTGT through 1 kOhm and 10 pF
rvcm vcm_src VCM 1k
cvcm VCM 0 10p
rvtgt vtgt_src VTGT 1k
cvtgt VTGT 0 10p

* TRIM pins, static, from DC levels through kit buffers
vtrim0 trim0_src 0 {dvdd*(floor(code/1)-2*floor(code/2))}
vtrim1 trim1_src 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vtrim2 trim2_src 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vtrim3 trim3_src 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vtrim4 trim4_src 0 {dvdd*(floor(code/16)-2*floor(code/32))}
xtrim0 TRIM0 trim0_src DVDD 0 sg13g2_buf_1
xtrim1 TRIM1 trim1_src DVDD 0 sg13g2_buf_1
xtrim2 TRIM2 trim2_src DVDD 0 sg13g2_buf_1
xtrim3 TRIM3 trim3_src DVDD 0 sg13g2_buf_1
xtrim4 TRIM4 trim4_src DVDD 0 sg13g2_buf_1

* BG_TRIM pins, static, the same way
vbg_trim0 bg_trim0_src 0 {dvdd*(floor(bgcode/1)-2*floor(bgcode/2))}
vbg_trim1 bg_trim1_src 0 {dvdd*(floor(bgcode/2)-2*floor(bgcode/4))}
vbg_trim2 bg_trim2_src 0 {dvdd*(floor(bgcode/4)-2*floor(bgcode/8))}
vbg_trim3 bg_trim3_src 0 {dvdd*(floor(bgcode/8)-2*floor(bgcode/16))}
vbg_trim4 bg_trim4_src 0 {dvdd*(floor(bgcode/16)-2*floor(bgcode/32))}
vbg_trim5 bg_trim5_src 0 {dvdd*(floor(bgcode/32)-2*floor(bgcode/64))}
xbg_trim0 BG_TRIM0 bg_trim0_src DVDD 0 sg13g2_buf_1
xbg_trim1 BG_TRIM1 bg_trim1_src DVDD 0 sg13g2_buf_1
xbg_trim2 BG_TRIM2 bg_trim2_src DVDD 0 sg13g2_buf_1
xbg_trim3 BG_TRIM3 bg_trim3_src DVDD 0 sg13g2_buf_1
xbg_trim4 BG_TRIM4 bg_trim4_src DVDD 0 sg13g2_buf_1
xbg_trim5 BG_TRIM5 bg_trim5_src DVDD 0 sg13g2_buf_1

xdut AVDD 0 DVDD VOUT VCM VTGT bias_on buf_on samp guard tgt trim_apply read bg_on bg_fast internal
+ TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 BG_TRIM0 BG_TRIM1 BG_TRIM2 BG_TRIM3 BG_TRIM4 BG_TRIM5 javal
cload VOUT 0 {cload}
