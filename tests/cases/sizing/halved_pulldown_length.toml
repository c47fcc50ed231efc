# The halved pull-down of the halved_pulldown fault, halved in W/L by its length, since
# wn = 0.21 um lies below the least gate width. Drawn by aucell draw into a folder of its own.
wn = 0.42
ln = 0.30
wp = 0.42
lp = 0.15
wa = 0.42
la = 0.15

wpu = 1.26
lpu = 0.15
wpd = 0.42
lpd = 0.15
wmas = 0.42
lmas = 0.9

wpc = 0.84
lpc = 0.15
weq = 0.42
leq = 0.15
wwe = 0.84
lwe = 0.15
wwd = 0.84
lwd = 0.15
