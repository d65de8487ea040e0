.param coil_q = 10
.param coil_w0 = 1.5331e10

* Lg and Ls set Re(Zin) = wT*Ls + R_Lg + R_Ls = 50 ohm, with Lg + Ls resonating Ctot in
* series with Cdc near f0. Ld sets Rp = RQ || (Q*w0*Ld) in the gain
* G = 2*gm1*Qin*Rp*Asf*k. Each loss is w0*L/Q in series, so it enters the noise factor as
* F = 1 + (RG + Rl)/RS + gamma*gd0*RS*(w0/wT)^2. Lg and Ld were set on the extracted core,
* whose gate and drain carry more capacitance than the first-cut wire loads.

.subckt coil_lg a b
lcoil a mid 8.0n
rloss mid b {coil_w0*8.0n/coil_q}
.ends coil_lg

.subckt coil_ls a b
lcoil a mid 0.7n
rloss mid b {coil_w0*0.7n/coil_q}
.ends coil_ls

.subckt coil_ld a b
lcoil a mid 3.4n
rloss mid b {coil_w0*3.4n/coil_q}
.ends coil_ld
