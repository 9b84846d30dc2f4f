.subckt sample_hold vrail vss track_a track_b hold_a hold_b
.ends
