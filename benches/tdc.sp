* tdc.sp  TDC transfer over a stepped REF to FB skew

* ----------------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------------
* One skew a reference cycle: 10 ps steps within 260 ps of zero, which holds
* every code at the fast and typical corners, and 20 ps steps out to 440 ps,
* where the slow corner's end codes lie. The first cycle settles the bench and
* is not read.
.param period = 10n
.param cycles = 72
.param tref   = 3n
.param tbuf   = 90p

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------
Vdut  VDDT 0 {vdd}
Vlog  VDDL 0 {vdd}

* ----------------------------------------------------------------------------
* Reference through 50 ohm, FB through a kit buffer
* ----------------------------------------------------------------------------
Vref  REFS 0 PULSE(0 {vdd} {tref - 75p} 150p 150p {period/2 - 150p} {period})
Rref  REFS REF 50
* Each FB edge is placed at its REF edge plus the skew, less the buffer delay,
* and stays high 4 ns as the DTC output does.
Vfb   FBS  0 PWL(0 0
+ {tref + 0*period + (-440)*1p - tbuf - 50p} 0 {tref + 0*period + (-440)*1p - tbuf + 50p} {vdd}
+ {tref + 0*period + (-440)*1p - tbuf + 3.95n} {vdd} {tref + 0*period + (-440)*1p - tbuf + 4.05n} 0
+ {tref + 1*period + (-440)*1p - tbuf - 50p} 0 {tref + 1*period + (-440)*1p - tbuf + 50p} {vdd}
+ {tref + 1*period + (-440)*1p - tbuf + 3.95n} {vdd} {tref + 1*period + (-440)*1p - tbuf + 4.05n} 0
+ {tref + 2*period + (-420)*1p - tbuf - 50p} 0 {tref + 2*period + (-420)*1p - tbuf + 50p} {vdd}
+ {tref + 2*period + (-420)*1p - tbuf + 3.95n} {vdd} {tref + 2*period + (-420)*1p - tbuf + 4.05n} 0
+ {tref + 3*period + (-400)*1p - tbuf - 50p} 0 {tref + 3*period + (-400)*1p - tbuf + 50p} {vdd}
+ {tref + 3*period + (-400)*1p - tbuf + 3.95n} {vdd} {tref + 3*period + (-400)*1p - tbuf + 4.05n} 0
+ {tref + 4*period + (-380)*1p - tbuf - 50p} 0 {tref + 4*period + (-380)*1p - tbuf + 50p} {vdd}
+ {tref + 4*period + (-380)*1p - tbuf + 3.95n} {vdd} {tref + 4*period + (-380)*1p - tbuf + 4.05n} 0
+ {tref + 5*period + (-360)*1p - tbuf - 50p} 0 {tref + 5*period + (-360)*1p - tbuf + 50p} {vdd}
+ {tref + 5*period + (-360)*1p - tbuf + 3.95n} {vdd} {tref + 5*period + (-360)*1p - tbuf + 4.05n} 0
+ {tref + 6*period + (-340)*1p - tbuf - 50p} 0 {tref + 6*period + (-340)*1p - tbuf + 50p} {vdd}
+ {tref + 6*period + (-340)*1p - tbuf + 3.95n} {vdd} {tref + 6*period + (-340)*1p - tbuf + 4.05n} 0
+ {tref + 7*period + (-320)*1p - tbuf - 50p} 0 {tref + 7*period + (-320)*1p - tbuf + 50p} {vdd}
+ {tref + 7*period + (-320)*1p - tbuf + 3.95n} {vdd} {tref + 7*period + (-320)*1p - tbuf + 4.05n} 0
+ {tref + 8*period + (-300)*1p - tbuf - 50p} 0 {tref + 8*period + (-300)*1p - tbuf + 50p} {vdd}
+ {tref + 8*period + (-300)*1p - tbuf + 3.95n} {vdd} {tref + 8*period + (-300)*1p - tbuf + 4.05n} 0
+ {tref + 9*period + (-280)*1p - tbuf - 50p} 0 {tref + 9*period + (-280)*1p - tbuf + 50p} {vdd}
+ {tref + 9*period + (-280)*1p - tbuf + 3.95n} {vdd} {tref + 9*period + (-280)*1p - tbuf + 4.05n} 0
+ {tref + 10*period + (-260)*1p - tbuf - 50p} 0 {tref + 10*period + (-260)*1p - tbuf + 50p} {vdd}
+ {tref + 10*period + (-260)*1p - tbuf + 3.95n} {vdd} {tref + 10*period + (-260)*1p - tbuf + 4.05n} 0
+ {tref + 11*period + (-250)*1p - tbuf - 50p} 0 {tref + 11*period + (-250)*1p - tbuf + 50p} {vdd}
+ {tref + 11*period + (-250)*1p - tbuf + 3.95n} {vdd} {tref + 11*period + (-250)*1p - tbuf + 4.05n} 0
+ {tref + 12*period + (-240)*1p - tbuf - 50p} 0 {tref + 12*period + (-240)*1p - tbuf + 50p} {vdd}
+ {tref + 12*period + (-240)*1p - tbuf + 3.95n} {vdd} {tref + 12*period + (-240)*1p - tbuf + 4.05n} 0
+ {tref + 13*period + (-230)*1p - tbuf - 50p} 0 {tref + 13*period + (-230)*1p - tbuf + 50p} {vdd}
+ {tref + 13*period + (-230)*1p - tbuf + 3.95n} {vdd} {tref + 13*period + (-230)*1p - tbuf + 4.05n} 0
+ {tref + 14*period + (-220)*1p - tbuf - 50p} 0 {tref + 14*period + (-220)*1p - tbuf + 50p} {vdd}
+ {tref + 14*period + (-220)*1p - tbuf + 3.95n} {vdd} {tref + 14*period + (-220)*1p - tbuf + 4.05n} 0
+ {tref + 15*period + (-210)*1p - tbuf - 50p} 0 {tref + 15*period + (-210)*1p - tbuf + 50p} {vdd}
+ {tref + 15*period + (-210)*1p - tbuf + 3.95n} {vdd} {tref + 15*period + (-210)*1p - tbuf + 4.05n} 0
+ {tref + 16*period + (-200)*1p - tbuf - 50p} 0 {tref + 16*period + (-200)*1p - tbuf + 50p} {vdd}
+ {tref + 16*period + (-200)*1p - tbuf + 3.95n} {vdd} {tref + 16*period + (-200)*1p - tbuf + 4.05n} 0
+ {tref + 17*period + (-190)*1p - tbuf - 50p} 0 {tref + 17*period + (-190)*1p - tbuf + 50p} {vdd}
+ {tref + 17*period + (-190)*1p - tbuf + 3.95n} {vdd} {tref + 17*period + (-190)*1p - tbuf + 4.05n} 0
+ {tref + 18*period + (-180)*1p - tbuf - 50p} 0 {tref + 18*period + (-180)*1p - tbuf + 50p} {vdd}
+ {tref + 18*period + (-180)*1p - tbuf + 3.95n} {vdd} {tref + 18*period + (-180)*1p - tbuf + 4.05n} 0
+ {tref + 19*period + (-170)*1p - tbuf - 50p} 0 {tref + 19*period + (-170)*1p - tbuf + 50p} {vdd}
+ {tref + 19*period + (-170)*1p - tbuf + 3.95n} {vdd} {tref + 19*period + (-170)*1p - tbuf + 4.05n} 0
+ {tref + 20*period + (-160)*1p - tbuf - 50p} 0 {tref + 20*period + (-160)*1p - tbuf + 50p} {vdd}
+ {tref + 20*period + (-160)*1p - tbuf + 3.95n} {vdd} {tref + 20*period + (-160)*1p - tbuf + 4.05n} 0
+ {tref + 21*period + (-150)*1p - tbuf - 50p} 0 {tref + 21*period + (-150)*1p - tbuf + 50p} {vdd}
+ {tref + 21*period + (-150)*1p - tbuf + 3.95n} {vdd} {tref + 21*period + (-150)*1p - tbuf + 4.05n} 0
+ {tref + 22*period + (-140)*1p - tbuf - 50p} 0 {tref + 22*period + (-140)*1p - tbuf + 50p} {vdd}
+ {tref + 22*period + (-140)*1p - tbuf + 3.95n} {vdd} {tref + 22*period + (-140)*1p - tbuf + 4.05n} 0
+ {tref + 23*period + (-130)*1p - tbuf - 50p} 0 {tref + 23*period + (-130)*1p - tbuf + 50p} {vdd}
+ {tref + 23*period + (-130)*1p - tbuf + 3.95n} {vdd} {tref + 23*period + (-130)*1p - tbuf + 4.05n} 0
+ {tref + 24*period + (-120)*1p - tbuf - 50p} 0 {tref + 24*period + (-120)*1p - tbuf + 50p} {vdd}
+ {tref + 24*period + (-120)*1p - tbuf + 3.95n} {vdd} {tref + 24*period + (-120)*1p - tbuf + 4.05n} 0
+ {tref + 25*period + (-110)*1p - tbuf - 50p} 0 {tref + 25*period + (-110)*1p - tbuf + 50p} {vdd}
+ {tref + 25*period + (-110)*1p - tbuf + 3.95n} {vdd} {tref + 25*period + (-110)*1p - tbuf + 4.05n} 0
+ {tref + 26*period + (-100)*1p - tbuf - 50p} 0 {tref + 26*period + (-100)*1p - tbuf + 50p} {vdd}
+ {tref + 26*period + (-100)*1p - tbuf + 3.95n} {vdd} {tref + 26*period + (-100)*1p - tbuf + 4.05n} 0
+ {tref + 27*period + (-90)*1p - tbuf - 50p} 0 {tref + 27*period + (-90)*1p - tbuf + 50p} {vdd}
+ {tref + 27*period + (-90)*1p - tbuf + 3.95n} {vdd} {tref + 27*period + (-90)*1p - tbuf + 4.05n} 0
+ {tref + 28*period + (-80)*1p - tbuf - 50p} 0 {tref + 28*period + (-80)*1p - tbuf + 50p} {vdd}
+ {tref + 28*period + (-80)*1p - tbuf + 3.95n} {vdd} {tref + 28*period + (-80)*1p - tbuf + 4.05n} 0
+ {tref + 29*period + (-70)*1p - tbuf - 50p} 0 {tref + 29*period + (-70)*1p - tbuf + 50p} {vdd}
+ {tref + 29*period + (-70)*1p - tbuf + 3.95n} {vdd} {tref + 29*period + (-70)*1p - tbuf + 4.05n} 0
+ {tref + 30*period + (-60)*1p - tbuf - 50p} 0 {tref + 30*period + (-60)*1p - tbuf + 50p} {vdd}
+ {tref + 30*period + (-60)*1p - tbuf + 3.95n} {vdd} {tref + 30*period + (-60)*1p - tbuf + 4.05n} 0
+ {tref + 31*period + (-50)*1p - tbuf - 50p} 0 {tref + 31*period + (-50)*1p - tbuf + 50p} {vdd}
+ {tref + 31*period + (-50)*1p - tbuf + 3.95n} {vdd} {tref + 31*period + (-50)*1p - tbuf + 4.05n} 0
+ {tref + 32*period + (-40)*1p - tbuf - 50p} 0 {tref + 32*period + (-40)*1p - tbuf + 50p} {vdd}
+ {tref + 32*period + (-40)*1p - tbuf + 3.95n} {vdd} {tref + 32*period + (-40)*1p - tbuf + 4.05n} 0
+ {tref + 33*period + (-30)*1p - tbuf - 50p} 0 {tref + 33*period + (-30)*1p - tbuf + 50p} {vdd}
+ {tref + 33*period + (-30)*1p - tbuf + 3.95n} {vdd} {tref + 33*period + (-30)*1p - tbuf + 4.05n} 0
+ {tref + 34*period + (-20)*1p - tbuf - 50p} 0 {tref + 34*period + (-20)*1p - tbuf + 50p} {vdd}
+ {tref + 34*period + (-20)*1p - tbuf + 3.95n} {vdd} {tref + 34*period + (-20)*1p - tbuf + 4.05n} 0
+ {tref + 35*period + (-10)*1p - tbuf - 50p} 0 {tref + 35*period + (-10)*1p - tbuf + 50p} {vdd}
+ {tref + 35*period + (-10)*1p - tbuf + 3.95n} {vdd} {tref + 35*period + (-10)*1p - tbuf + 4.05n} 0
+ {tref + 36*period + (0)*1p - tbuf - 50p} 0 {tref + 36*period + (0)*1p - tbuf + 50p} {vdd}
+ {tref + 36*period + (0)*1p - tbuf + 3.95n} {vdd} {tref + 36*period + (0)*1p - tbuf + 4.05n} 0
+ {tref + 37*period + (10)*1p - tbuf - 50p} 0 {tref + 37*period + (10)*1p - tbuf + 50p} {vdd}
+ {tref + 37*period + (10)*1p - tbuf + 3.95n} {vdd} {tref + 37*period + (10)*1p - tbuf + 4.05n} 0
+ {tref + 38*period + (20)*1p - tbuf - 50p} 0 {tref + 38*period + (20)*1p - tbuf + 50p} {vdd}
+ {tref + 38*period + (20)*1p - tbuf + 3.95n} {vdd} {tref + 38*period + (20)*1p - tbuf + 4.05n} 0
+ {tref + 39*period + (30)*1p - tbuf - 50p} 0 {tref + 39*period + (30)*1p - tbuf + 50p} {vdd}
+ {tref + 39*period + (30)*1p - tbuf + 3.95n} {vdd} {tref + 39*period + (30)*1p - tbuf + 4.05n} 0
+ {tref + 40*period + (40)*1p - tbuf - 50p} 0 {tref + 40*period + (40)*1p - tbuf + 50p} {vdd}
+ {tref + 40*period + (40)*1p - tbuf + 3.95n} {vdd} {tref + 40*period + (40)*1p - tbuf + 4.05n} 0
+ {tref + 41*period + (50)*1p - tbuf - 50p} 0 {tref + 41*period + (50)*1p - tbuf + 50p} {vdd}
+ {tref + 41*period + (50)*1p - tbuf + 3.95n} {vdd} {tref + 41*period + (50)*1p - tbuf + 4.05n} 0
+ {tref + 42*period + (60)*1p - tbuf - 50p} 0 {tref + 42*period + (60)*1p - tbuf + 50p} {vdd}
+ {tref + 42*period + (60)*1p - tbuf + 3.95n} {vdd} {tref + 42*period + (60)*1p - tbuf + 4.05n} 0
+ {tref + 43*period + (70)*1p - tbuf - 50p} 0 {tref + 43*period + (70)*1p - tbuf + 50p} {vdd}
+ {tref + 43*period + (70)*1p - tbuf + 3.95n} {vdd} {tref + 43*period + (70)*1p - tbuf + 4.05n} 0
+ {tref + 44*period + (80)*1p - tbuf - 50p} 0 {tref + 44*period + (80)*1p - tbuf + 50p} {vdd}
+ {tref + 44*period + (80)*1p - tbuf + 3.95n} {vdd} {tref + 44*period + (80)*1p - tbuf + 4.05n} 0
+ {tref + 45*period + (90)*1p - tbuf - 50p} 0 {tref + 45*period + (90)*1p - tbuf + 50p} {vdd}
+ {tref + 45*period + (90)*1p - tbuf + 3.95n} {vdd} {tref + 45*period + (90)*1p - tbuf + 4.05n} 0
+ {tref + 46*period + (100)*1p - tbuf - 50p} 0 {tref + 46*period + (100)*1p - tbuf + 50p} {vdd}
+ {tref + 46*period + (100)*1p - tbuf + 3.95n} {vdd} {tref + 46*period + (100)*1p - tbuf + 4.05n} 0
+ {tref + 47*period + (110)*1p - tbuf - 50p} 0 {tref + 47*period + (110)*1p - tbuf + 50p} {vdd}
+ {tref + 47*period + (110)*1p - tbuf + 3.95n} {vdd} {tref + 47*period + (110)*1p - tbuf + 4.05n} 0
+ {tref + 48*period + (120)*1p - tbuf - 50p} 0 {tref + 48*period + (120)*1p - tbuf + 50p} {vdd}
+ {tref + 48*period + (120)*1p - tbuf + 3.95n} {vdd} {tref + 48*period + (120)*1p - tbuf + 4.05n} 0
+ {tref + 49*period + (130)*1p - tbuf - 50p} 0 {tref + 49*period + (130)*1p - tbuf + 50p} {vdd}
+ {tref + 49*period + (130)*1p - tbuf + 3.95n} {vdd} {tref + 49*period + (130)*1p - tbuf + 4.05n} 0
+ {tref + 50*period + (140)*1p - tbuf - 50p} 0 {tref + 50*period + (140)*1p - tbuf + 50p} {vdd}
+ {tref + 50*period + (140)*1p - tbuf + 3.95n} {vdd} {tref + 50*period + (140)*1p - tbuf + 4.05n} 0
+ {tref + 51*period + (150)*1p - tbuf - 50p} 0 {tref + 51*period + (150)*1p - tbuf + 50p} {vdd}
+ {tref + 51*period + (150)*1p - tbuf + 3.95n} {vdd} {tref + 51*period + (150)*1p - tbuf + 4.05n} 0
+ {tref + 52*period + (160)*1p - tbuf - 50p} 0 {tref + 52*period + (160)*1p - tbuf + 50p} {vdd}
+ {tref + 52*period + (160)*1p - tbuf + 3.95n} {vdd} {tref + 52*period + (160)*1p - tbuf + 4.05n} 0
+ {tref + 53*period + (170)*1p - tbuf - 50p} 0 {tref + 53*period + (170)*1p - tbuf + 50p} {vdd}
+ {tref + 53*period + (170)*1p - tbuf + 3.95n} {vdd} {tref + 53*period + (170)*1p - tbuf + 4.05n} 0
+ {tref + 54*period + (180)*1p - tbuf - 50p} 0 {tref + 54*period + (180)*1p - tbuf + 50p} {vdd}
+ {tref + 54*period + (180)*1p - tbuf + 3.95n} {vdd} {tref + 54*period + (180)*1p - tbuf + 4.05n} 0
+ {tref + 55*period + (190)*1p - tbuf - 50p} 0 {tref + 55*period + (190)*1p - tbuf + 50p} {vdd}
+ {tref + 55*period + (190)*1p - tbuf + 3.95n} {vdd} {tref + 55*period + (190)*1p - tbuf + 4.05n} 0
+ {tref + 56*period + (200)*1p - tbuf - 50p} 0 {tref + 56*period + (200)*1p - tbuf + 50p} {vdd}
+ {tref + 56*period + (200)*1p - tbuf + 3.95n} {vdd} {tref + 56*period + (200)*1p - tbuf + 4.05n} 0
+ {tref + 57*period + (210)*1p - tbuf - 50p} 0 {tref + 57*period + (210)*1p - tbuf + 50p} {vdd}
+ {tref + 57*period + (210)*1p - tbuf + 3.95n} {vdd} {tref + 57*period + (210)*1p - tbuf + 4.05n} 0
+ {tref + 58*period + (220)*1p - tbuf - 50p} 0 {tref + 58*period + (220)*1p - tbuf + 50p} {vdd}
+ {tref + 58*period + (220)*1p - tbuf + 3.95n} {vdd} {tref + 58*period + (220)*1p - tbuf + 4.05n} 0
+ {tref + 59*period + (230)*1p - tbuf - 50p} 0 {tref + 59*period + (230)*1p - tbuf + 50p} {vdd}
+ {tref + 59*period + (230)*1p - tbuf + 3.95n} {vdd} {tref + 59*period + (230)*1p - tbuf + 4.05n} 0
+ {tref + 60*period + (240)*1p - tbuf - 50p} 0 {tref + 60*period + (240)*1p - tbuf + 50p} {vdd}
+ {tref + 60*period + (240)*1p - tbuf + 3.95n} {vdd} {tref + 60*period + (240)*1p - tbuf + 4.05n} 0
+ {tref + 61*period + (250)*1p - tbuf - 50p} 0 {tref + 61*period + (250)*1p - tbuf + 50p} {vdd}
+ {tref + 61*period + (250)*1p - tbuf + 3.95n} {vdd} {tref + 61*period + (250)*1p - tbuf + 4.05n} 0
+ {tref + 62*period + (260)*1p - tbuf - 50p} 0 {tref + 62*period + (260)*1p - tbuf + 50p} {vdd}
+ {tref + 62*period + (260)*1p - tbuf + 3.95n} {vdd} {tref + 62*period + (260)*1p - tbuf + 4.05n} 0
+ {tref + 63*period + (280)*1p - tbuf - 50p} 0 {tref + 63*period + (280)*1p - tbuf + 50p} {vdd}
+ {tref + 63*period + (280)*1p - tbuf + 3.95n} {vdd} {tref + 63*period + (280)*1p - tbuf + 4.05n} 0
+ {tref + 64*period + (300)*1p - tbuf - 50p} 0 {tref + 64*period + (300)*1p - tbuf + 50p} {vdd}
+ {tref + 64*period + (300)*1p - tbuf + 3.95n} {vdd} {tref + 64*period + (300)*1p - tbuf + 4.05n} 0
+ {tref + 65*period + (320)*1p - tbuf - 50p} 0 {tref + 65*period + (320)*1p - tbuf + 50p} {vdd}
+ {tref + 65*period + (320)*1p - tbuf + 3.95n} {vdd} {tref + 65*period + (320)*1p - tbuf + 4.05n} 0
+ {tref + 66*period + (340)*1p - tbuf - 50p} 0 {tref + 66*period + (340)*1p - tbuf + 50p} {vdd}
+ {tref + 66*period + (340)*1p - tbuf + 3.95n} {vdd} {tref + 66*period + (340)*1p - tbuf + 4.05n} 0
+ {tref + 67*period + (360)*1p - tbuf - 50p} 0 {tref + 67*period + (360)*1p - tbuf + 50p} {vdd}
+ {tref + 67*period + (360)*1p - tbuf + 3.95n} {vdd} {tref + 67*period + (360)*1p - tbuf + 4.05n} 0
+ {tref + 68*period + (380)*1p - tbuf - 50p} 0 {tref + 68*period + (380)*1p - tbuf + 50p} {vdd}
+ {tref + 68*period + (380)*1p - tbuf + 3.95n} {vdd} {tref + 68*period + (380)*1p - tbuf + 4.05n} 0
+ {tref + 69*period + (400)*1p - tbuf - 50p} 0 {tref + 69*period + (400)*1p - tbuf + 50p} {vdd}
+ {tref + 69*period + (400)*1p - tbuf + 3.95n} {vdd} {tref + 69*period + (400)*1p - tbuf + 4.05n} 0
+ {tref + 70*period + (420)*1p - tbuf - 50p} 0 {tref + 70*period + (420)*1p - tbuf + 50p} {vdd}
+ {tref + 70*period + (420)*1p - tbuf + 3.95n} {vdd} {tref + 70*period + (420)*1p - tbuf + 4.05n} 0
+ {tref + 71*period + (440)*1p - tbuf - 50p} 0 {tref + 71*period + (440)*1p - tbuf + 50p} {vdd}
+ {tref + 71*period + (440)*1p - tbuf + 3.95n} {vdd} {tref + 71*period + (440)*1p - tbuf + 4.05n} 0
+ )
Xfbuf FBS 0 0 VDDL VDDL FB sky130_fd_sc_hd__buf_2

* ----------------------------------------------------------------------------
* TDC with its logic loads
* ----------------------------------------------------------------------------
Xdut VDDT 0 REF FB Q13 Q12 Q11 Q10 Q9 Q8 Q7 Q6 Q5 Q4 Q3 Q2 Q1 Q0 CKR tdc
Xl0   Q0   0 0 VDDL VDDL L0   sky130_fd_sc_hd__inv_1
Xl1   Q1   0 0 VDDL VDDL L1   sky130_fd_sc_hd__inv_1
Xl2   Q2   0 0 VDDL VDDL L2   sky130_fd_sc_hd__inv_1
Xl3   Q3   0 0 VDDL VDDL L3   sky130_fd_sc_hd__inv_1
Xl4   Q4   0 0 VDDL VDDL L4   sky130_fd_sc_hd__inv_1
Xl5   Q5   0 0 VDDL VDDL L5   sky130_fd_sc_hd__inv_1
Xl6   Q6   0 0 VDDL VDDL L6   sky130_fd_sc_hd__inv_1
Xl7   Q7   0 0 VDDL VDDL L7   sky130_fd_sc_hd__inv_1
Xl8   Q8   0 0 VDDL VDDL L8   sky130_fd_sc_hd__inv_1
Xl9   Q9   0 0 VDDL VDDL L9   sky130_fd_sc_hd__inv_1
Xl10  Q10  0 0 VDDL VDDL L10  sky130_fd_sc_hd__inv_1
Xl11  Q11  0 0 VDDL VDDL L11  sky130_fd_sc_hd__inv_1
Xl12  Q12  0 0 VDDL VDDL L12  sky130_fd_sc_hd__inv_1
Xl13  Q13  0 0 VDDL VDDL L13  sky130_fd_sc_hd__inv_1
Xlck  CKR  0 0 VDDL VDDL LCK  sky130_fd_sc_hd__clkbuf_4
Cw_q0   Q0   0 5f
Cw_q1   Q1   0 5f
Cw_q2   Q2   0 5f
Cw_q3   Q3   0 5f
Cw_q4   Q4   0 5f
Cw_q5   Q5   0 5f
Cw_q6   Q6   0 5f
Cw_q7   Q7   0 5f
Cw_q8   Q8   0 5f
Cw_q9   Q9   0 5f
Cw_q10  Q10  0 5f
Cw_q11  Q11  0 5f
Cw_q12  Q12  0 5f
Cw_q13  Q13  0 5f
Cw_ckr  CKR  0 20f

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* Device bypass takes about a third off the run. The decks that run the DCO
* keep it off, because it blurs the ring's response to a single FINE step.
.options method=trap bypass=1
.save v(VDDT) v(REF) v(FB) v(CKR) v(xdut.P) i(Vdut)
+ v(Q0) v(Q1) v(Q2) v(Q3) v(Q4) v(Q5) v(Q6) v(Q7) v(Q8) v(Q9) v(Q10) v(Q11) v(Q12) v(Q13)
.tran 50p {tref + cycles*period} 0 500p

.control
set num_threads=1
run

* Q as one word, Q0 its least significant bit
let half = v(VDDT) / 2
let word = (v(Q0) gt half) + 2*(v(Q1) gt half) + 4*(v(Q2) gt half) + 8*(v(Q3) gt half)
+ + 16*(v(Q4) gt half) + 32*(v(Q5) gt half) + 64*(v(Q6) gt half) + 128*(v(Q7) gt half)
+ + 256*(v(Q8) gt half) + 512*(v(Q9) gt half) + 1024*(v(Q10) gt half) + 2048*(v(Q11) gt half)
+ + 4096*(v(Q12) gt half) + 8192*(v(Q13) gt half)

let supply = v(VDDT)
let idd = -i(Vdut)
set wr_singlescale
set wr_vecnames
wrdata tdc.dat supply v(REF) v(FB) v(CKR) v(xdut.P) word idd
.endc
.end
