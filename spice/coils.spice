.param coil_q = 10
.param coil_w0 = 1.5331e10

* Values from the first-cut sizing at tt. Lg and Ls set Re(Zin) = wT*Ls + R_Lg + R_Ls
* = 50 ohm, with Lg + Ls resonating Ctot in series with Cdc near f0. Ld sets
* Rp = RQ || (Q*w0*Ld) = 150 ohm in the gain G = 2*gm1*Qin*Rp*Asf*k. Each loss is
* w0*L/Q in series, so it enters the noise factor as
* F = 1 + (RG + Rl)/RS + gamma*gd0*RS*(w0/wT)^2.

.subckt coil_lg a b
lcoil a mid 9.3n
rloss mid b {coil_w0*9.3n/coil_q}
.ends coil_lg

.subckt coil_ls a b
lcoil a mid 0.7n
rloss mid b {coil_w0*0.7n/coil_q}
.ends coil_ls

.subckt coil_ld a b
lcoil a mid 3.7n
rloss mid b {coil_w0*3.7n/coil_q}
.ends coil_ld
