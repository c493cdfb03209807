Two runs in one deck
.control
tran 5p 100n 0 5p
tran 5p 200n 0 5p
.endc
.end
