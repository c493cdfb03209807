* Equalizer code pins from hf_code and mf_code, hf2 and mf2 the MSBs

* Drive each pin through 1 kohm, as a logic output would. An ideal source
* straight onto the code inverters' gates leaves a branch whose only current is
* gate charge, and Newton could not settle it at a source corner.
Vhf0 hf0_drive 0 {vdd*(hf_code - 2*floor(hf_code/2))}
Vhf1 hf1_drive 0 {vdd*(floor(hf_code/2) - 2*floor(hf_code/4))}
Vhf2 hf2_drive 0 {vdd*floor(hf_code/4)}
Vmf0 mf0_drive 0 {vdd*(mf_code - 2*floor(mf_code/2))}
Vmf1 mf1_drive 0 {vdd*(floor(mf_code/2) - 2*floor(mf_code/4))}
Vmf2 mf2_drive 0 {vdd*floor(mf_code/4)}
Rhf0 hf0_drive hf0 1k
Rhf1 hf1_drive hf1 1k
Rhf2 hf2_drive hf2 1k
Rmf0 mf0_drive mf0 1k
Rmf1 mf1_drive mf1 1k
Rmf2 mf2_drive mf2 1k
