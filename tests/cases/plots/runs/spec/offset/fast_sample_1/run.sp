* run at ff, 3.6 V, 105 C, res bcs, cap bcs, hbt bcs
.end
