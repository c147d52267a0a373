.subckt photodiode k a
cj k a 150f
rsh k a 100meg
.ends photodiode
