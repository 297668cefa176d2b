* model spread: transconductance of sixteen pixels with device mismatch, one fixed seed
.param vdd=1.2 vddp=1.8

* SUPPLIES
vdd vdd 0 {vdd}
vddp vddp 0 {vddp}
vdump vdump 0 {vdd}
iref vdd iref 2u
rref vdd iref 100meg
xbias iref vdd vb vpr vc2 vcg vsnk vsf vrst vrst vdmp vbp vddp vdd 0 bias_gen

* PIXELS
* Each pixel is selected onto its own source at the wire's level, which reads its current. The
* pseudo-resistors hold every gate at the shifted VB line at DC.
vgate vbpix vb dc 0
vw1 w1 0 1.0
rin1 e1 0 1meg
xpix1 e1 w1 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw2 w2 0 1.0
rin2 e2 0 1meg
xpix2 e2 w2 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw3 w3 0 1.0
rin3 e3 0 1meg
xpix3 e3 w3 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw4 w4 0 1.0
rin4 e4 0 1meg
xpix4 e4 w4 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw5 w5 0 1.0
rin5 e5 0 1meg
xpix5 e5 w5 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw6 w6 0 1.0
rin6 e6 0 1meg
xpix6 e6 w6 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw7 w7 0 1.0
rin7 e7 0 1meg
xpix7 e7 w7 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw8 w8 0 1.0
rin8 e8 0 1meg
xpix8 e8 w8 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw9 w9 0 1.0
rin9 e9 0 1meg
xpix9 e9 w9 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw10 w10 0 1.0
rin10 e10 0 1meg
xpix10 e10 w10 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw11 w11 0 1.0
rin11 e11 0 1meg
xpix11 e11 w11 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw12 w12 0 1.0
rin12 e12 0 1meg
xpix12 e12 w12 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw13 w13 0 1.0
rin13 e13 0 1meg
xpix13 e13 w13 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw14 w14 0 1.0
rin14 e14 0 1meg
xpix14 e14 w14 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw15 w15 0 1.0
rin15 e15 0 1meg
xpix15 e15 w15 vbpix vpr vc2 vdd 0 vddp vdump pixel
vw16 w16 0 1.0
rin16 e16 0 1meg
xpix16 e16 w16 vbpix vpr vc2 vdd 0 vddp vdump pixel

* SOLVER
.option gmin=1e-16

.control
dc vgate -1m 1m 1m
wrdata spread.dat i(vw1) i(vw2) i(vw3) i(vw4) i(vw5) i(vw6) i(vw7) i(vw8) i(vw9) i(vw10) i(vw11) i(vw12) i(vw13) i(vw14) i(vw15) i(vw16)
.endc
