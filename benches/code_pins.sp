* Equalizer code pins from hf_code and mf_code, hf2 and mf2 the MSBs
Vhf0 hf0 0 {vdd*(hf_code - 2*floor(hf_code/2))}
Vhf1 hf1 0 {vdd*(floor(hf_code/2) - 2*floor(hf_code/4))}
Vhf2 hf2 0 {vdd*floor(hf_code/4)}
Vmf0 mf0 0 {vdd*(mf_code - 2*floor(mf_code/2))}
Vmf1 mf1 0 {vdd*(floor(mf_code/2) - 2*floor(mf_code/4))}
Vmf2 mf2 0 {vdd*floor(mf_code/4)}
