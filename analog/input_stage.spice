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

* Current switch
* Six pair units (7/8 um fingers): at the balance point it carries 30 uA, six
* times a pair device's 5 uA, so its VGS equals the pair's and the balance
* sits at VSW. Same L as the pair so that the two track over corners.
xmsw mirror_in vsw_int ntail VSSA sg13_hv_nmos w=84u l=8u ng=12

* Ib1 into the mirror input
xmib1 mirror_in VBP VDDA VDDA sg13_hv_pmos w=160u l=5u ng=16

* M122 mirror input and its copy
* W/L 1/4 lifts the mirror input above the N tail at the balance point, so
* the switch stays saturated there. At 20/4 um the input sat at 0.65 V at
* ff_hot, the switch went into triode and the balance fell 280 mV low, and at
* the top of the range the switch conducted backwards into this diode.
xm122 mirror_in mirror_in VSSA VSSA sg13_hv_nmos w=2u l=8u
xm122c copy_n mirror_in VSSA VSSA sg13_hv_nmos w=2u l=8u

* PMOS copy of IN into the M125 source
xmcp1 copy_n copy_n VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2
xmcp2 sqrt_h copy_n VDDA VDDA sg13_hv_pmos w=20u l=4u ng=2

* Square-root loop, M121 M124 reference
* All four loop devices are equal, each in its own well at its source.
xm124 ref_a ref_a VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2
xm121 IREF_SQ IREF_SQ ref_a ref_a sg13_hv_pmos w=16u l=4u ng=2

* M125 follower and M123 P tail copy
* M125 carries IN, so VSG(M123) = VSG(M121) + VSG(M124) - VSG(M125).
xm125 VSSA IREF_SQ sqrt_h sqrt_h sg13_hv_pmos w=16u l=4u ng=2
xm123 limit sqrt_h VDDA VDDA sg13_hv_pmos w=16u l=4u ng=2

* Limiter, Ib6 and M126
* Ib6 takes what M123 gives and M126 takes the rest from the P tail, so
* IP = I(M123) up to Ib2 = 4 Iref. M126 is diode-connected so it never
* conducts back into the tail: with its gate grounded, the excess of M123
* flowed into the P pair and IP reached 67 uA in P-only mode. Its well sits at
* VDDA: at the low tap the limiter node rises above the tail, and a well at the
* tail forward-biased the drain junction and added 18 uA to IP.
xmib6 limit VBN VSSA VSSA sg13_hv_nmos w=160u l=20u ng=16
xm126 limit limit ptail VDDA sg13_hv_pmos w=20u l=1u ng=2

* Pair override
* A series gate cuts VSW off while either override holds the switch gate low.
* PONLY also grounds the mirror input, so the copy into M125 is off.
xmvs1 vsw_mid NONLY VSW VDDA sg13_hv_pmos w=2u l=0.5u
xmvs2 vsw_int PONLY vsw_mid VDDA sg13_hv_pmos w=2u l=0.5u
xmvn1 vsw_int NONLY VSSA VSSA sg13_hv_nmos w=2u l=0.6u
xmvn2 vsw_int PONLY VSSA VSSA sg13_hv_nmos w=2u l=0.6u
xmxp mirror_in PONLY VSSA VSSA sg13_hv_nmos w=10u l=0.6u
.ends input_stage
