# Every cell device at the largest width and length that aucell.sizing allows, the driver and
# column as signed off. It shows that the cell's taps keep LU.2 and LU.3 at the largest sizes.
wn = 3.0
ln = 1.0
wp = 3.0
lp = 1.0
wa = 3.0
la = 1.0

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
