* Phase inputs of the macro from the testbench's ph_* sources, through kit buffers on DVDD.

xph_bias_on bias_on ph_bias_on DVDD 0 sg13g2_buf_1
xph_buf_on buf_on ph_buf_on DVDD 0 sg13g2_buf_1
xph_samp samp ph_samp DVDD 0 sg13g2_buf_1
xph_guard guard ph_guard DVDD 0 sg13g2_buf_1
xph_tgt tgt ph_tgt DVDD 0 sg13g2_buf_1
xph_trim_apply trim_apply ph_trim_apply DVDD 0 sg13g2_buf_1
xph_read read ph_read DVDD 0 sg13g2_buf_1
xph_bg_on bg_on ph_bg_on DVDD 0 sg13g2_buf_1
xph_bg_fast bg_fast ph_bg_fast DVDD 0 sg13g2_buf_1
xph_internal internal ph_internal DVDD 0 sg13g2_buf_1
