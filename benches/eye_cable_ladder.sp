* RLGC ladder bench cable for the eye benches
.include benches/cable_ladder.sp
xcable srcp srcn rxp rxn cable_ladder
