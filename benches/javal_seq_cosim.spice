.subckt javal_seq_cosim DVDD CLK RST_N EN REFRESH MODE READY bias_on buf_on samp guard tgt trim_apply read
+ bg_on bg_fast internal

* INPUTS
* Kit buffers give each pin a real load and a real threshold. CLK reaches only the sequencer, and its
* buffer's edges cost about 30 time points a clock, so the clock source meets the bridge directly.
xrst rst_n_cell RST_N DVDD 0 sg13g2_buf_1
xen en_cell EN DVDD 0 sg13g2_buf_1
xrefresh refresh_cell REFRESH DVDD 0 sg13g2_buf_1
xmode mode_cell MODE DVDD 0 sg13g2_buf_1
ain [CLK rst_n_cell en_cell refresh_cell mode_cell] [d_clk d_rst_n d_en d_refresh d_mode] seq_in
.model seq_in adc_bridge in_low={dvdd/2} in_high={dvdd/2}

* SEQUENCER
* The vectors follow the module's port order.
aseq [d_clk d_rst_n d_en d_refresh d_mode]
+ [d_bias_on d_buf_on d_samp d_guard d_tgt d_trim_apply d_read d_bg_on d_bg_fast d_internal d_ready] seq_rtl
.model seq_rtl d_cosim simulation="ivlng" sim_args=["$ROOT/build/seq/javal_seq.vvp"] delay=10p

* OUTPUTS
* The bridge edges are those of a loaded gate, and the buffers set the edges that the macro sees.
aout [d_bias_on d_buf_on d_samp d_guard d_tgt d_trim_apply d_read d_bg_on d_bg_fast d_internal d_ready]
+ [bias_on_rtl buf_on_rtl samp_rtl guard_rtl tgt_rtl trim_apply_rtl read_rtl bg_on_rtl bg_fast_rtl
+ internal_rtl ready_rtl] seq_out
.model seq_out dac_bridge out_low=0 out_high={dvdd} out_undef={dvdd/2} t_rise=200p t_fall=200p
xbias_on bias_on bias_on_rtl DVDD 0 sg13g2_buf_1
xbuf_on buf_on buf_on_rtl DVDD 0 sg13g2_buf_1
xsamp samp samp_rtl DVDD 0 sg13g2_buf_1
xguard guard guard_rtl DVDD 0 sg13g2_buf_1
xtgt tgt tgt_rtl DVDD 0 sg13g2_buf_1
xtrim_apply trim_apply trim_apply_rtl DVDD 0 sg13g2_buf_1
xread read read_rtl DVDD 0 sg13g2_buf_1
xbg_on bg_on bg_on_rtl DVDD 0 sg13g2_buf_1
xbg_fast bg_fast bg_fast_rtl DVDD 0 sg13g2_buf_1
xinternal internal internal_rtl DVDD 0 sg13g2_buf_1
xready READY ready_rtl DVDD 0 sg13g2_buf_1
.ends javal_seq_cosim
