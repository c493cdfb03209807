* RLGC ladder cut to 8 m for the eye benches
.include benches/cable_ladder_lengths.sp
xcable srcp srcn rxp rxn cable_ladder_8m
