# Point CR = 2 of the CR sweep at PR = 1, the driver and column as signed off.
wn = 0.84
ln = 0.15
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
