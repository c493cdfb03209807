* Bridged-T bench cable for the eye benches
.include benches/cable.sp
xcable srcp srcn rxp rxn cable
