*ng_script
* midband gain at band_ref_hz and both -3 dB corners of vdb(out)
meas ac gain_db find vdb(out) at=$&band_ref_hz
let band_level = gain_db - 3
meas ac f_low_hz when vdb(out)=band_level rise=1
meas ac f_high_hz when vdb(out)=band_level fall=last
