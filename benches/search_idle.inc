* Search front end with the logic absent: both holds idle, the comparator strobed each cycle.
rtrack_a track_a 0 1k
rtrack_b track_b 0 1k
vstrobe strobe_source 0 pulse(0 1.5 700n 1n 1n 200n 1u)
rstrobe strobe_source strobe 1k
