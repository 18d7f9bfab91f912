* Amarail input stage with square-root tail steering
.subckt input_stage VDDA VSSA INP_INT INN_INT DNP DNM DPP DPM VBN VBNC VBP VBPC VSW IREF_SQ
+ NONLY NONLY_B PONLY PONLY_B

* N pair
* IC about 10 at the balance point (5 uA per device)
xmn1 DNP INP_INT ntail VSSA sg13_hv_nmos w=14u l=8u ng=2
xmn2 DNM INN_INT ntail VSSA sg13_hv_nmos w=14u l=8u ng=2

* P pair
* W/L set for equal gm at both single-pair ends. L = 4 um keeps the pair's fT
* well above the UGF.
* Each device sits in its own well at the tail to avoid body effect at low VCM.
xmp1 DPP INP_INT ptail ptail sg13_hv_pmos w=34u l=4u ng=2
xmp2 DPM INN_INT ptail ptail sg13_hv_pmos w=34u l=4u ng=2

* Ib7, N tail
* Four 10 uA units. The series device opens the tail in P-only mode.
xmib7 ntail_sw VBN VSSA VSSA sg13_hv_nmos w=160u l=20u ng=16
xmib7s ntail PONLY_B ntail_sw VSSA sg13_hv_nmos w=20u l=0.6u ng=2

* Ib2, P tail
* Four 10 uA units. The series device opens the tail in N-only mode.
xmib2 ptail_sw VBP VDDA VDDA sg13_hv_pmos w=160u l=5u ng=16
xmib2s ptail NONLY ptail_sw VDDA sg13_hv_pmos w=40u l=0.5u ng=4
* the limiter's extra finger, matching Ib6's
xmib2k ptail_sw VBP VDDA VDDA sg13_hv_pmos w=10u l=5u

* Current switch
* Six pair units (7/8 um fingers): at the balance point it carries 30 uA, six
* times a pair device's 5 uA, so its VGS equals the pair's and the balance
* sits at VSW. Same L as the pair so that the two track over corners.
xmsw mirror_in vsw_int ntail VSSA sg13_hv_nmos w=84u l=8u ng=12

* Ib1 into the mirror input
xmib1 mirror_in VBP VDDA VDDA sg13_hv_pmos w=160u l=5u ng=16

* M122 keep-alive
* One more Ib1 finger, so M122 carries IN + 2.5 uA and its node stays defined at
* the P-only end, where Ib1 and Ib7 alone would leave it to their skew.
xmka mirror_in VBP VDDA VDDA sg13_hv_pmos w=10u l=5u

* M122 mirror input and its copy
* W/L 1/4 lifts the mirror input above the N tail at the balance point, so
* the switch stays saturated there. At 20/4 um the input sat at 0.65 V at
* ff_hot, the switch went into triode and the balance fell 280 mV low, and at
* the top of the range the switch conducted backwards into this diode.
xm122 mirror_in mirror_in VSSA VSSA sg13_hv_nmos w=2u l=8u ng=4

* Copy of IN at a quarter
* Every device of the chain is a quarter of its full-scale width, so M125
* keeps the density and VSG that the square-root relation needs. M122 is four
* 0.5 um fingers and the copy one of them, because a lone 0.5 um device beside
* a 2 um one copied 7% short.
xm122c copy_n mirror_in VSSA VSSA sg13_hv_nmos w=0.5u l=8u
xmcp1 copy_n copy_n VDDA VDDA sg13_hv_pmos w=5u l=4u
xmcp2 sqrt_h copy_n VDDA VDDA sg13_hv_pmos w=5u l=4u

* Keep-alive taken out of the copy
* A quarter of the keep-alive finger, so the copy carries IN/4 alone.
xmkac copy_n VBP VDDA VDDA sg13_hv_pmos w=2.5u l=5u

* Square-root loop, M121 M124 reference
* All four loop devices are equal, each in its own well at its source.
xm124 ref_a ref_a VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2
xm121 IREF_SQ IREF_SQ ref_a ref_a sg13_hv_pmos w=16u l=4u ng=2

* M125 follower and M123 P tail copy
* M125 carries IN/4 at a quarter of the width, so
* VSG(M123) = VSG(M121) + VSG(M124) - VSG(M125).
xm125 VSSA IREF_SQ sqrt_h sqrt_h sg13_hv_pmos w=4u l=4u
xm123 limit sqrt_h VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2

* Limiter, Ib6 and M126
* Ib6 takes what M123 gives and the cascode M126 takes the rest from the P
* tail, so IP = I(M123) up to Ib2. Ib6 and Ib2 each carry one finger more than
* 4 Iref, so at the P-only end M126 carries at least 2.5 uA and neither Ib6 nor
* M123 is pushed into triode by the other. M126 is an NMOS cascode at VBNC
* rather than a PMOS diode: a PMOS with its well at VDDA was cut off by body
* effect below about 0.45 V, where IP stepped to Ib2. When M123 gives more than
* Ib6 (P-only mode) the limiter node rises and M126 turns off, and VBNC sits
* too low for it to conduct back into the tail.
xmib6 limit VBN VSSA VSSA sg13_hv_nmos w=160u l=20u ng=16
xmib6k limit VBN VSSA VSSA sg13_hv_nmos w=10u l=20u
xm126 ptail VBNC limit VSSA sg13_hv_nmos w=80u l=2u ng=8

* Pair override
* A series gate cuts VSW off while either override holds the switch gate low.
* PONLY also grounds the mirror input and lifts the copy node to VDDA, so the
* copy into M125 is off and the limiter holds IP at Ib2.
xmvs1 vsw_mid NONLY VSW VDDA sg13_hv_pmos w=2u l=0.5u
xmvs2 vsw_int PONLY vsw_mid VDDA sg13_hv_pmos w=2u l=0.5u
xmvn1 vsw_int NONLY VSSA VSSA sg13_hv_nmos w=2u l=0.6u
xmvn2 vsw_int PONLY VSSA VSSA sg13_hv_nmos w=2u l=0.6u
xmxp mirror_in PONLY VSSA VSSA sg13_hv_nmos w=10u l=0.6u
xmxc copy_n PONLY_B VDDA VDDA sg13_hv_pmos w=2u l=0.5u
.ends input_stage
