* Amarail bias distribution
.subckt bias VDDA VSSA IBIAS VBN VBNC VBP VBPC VSW IREF_SQ IABP IABN

* IBIAS diode
* Half a unit at 5 uA has the unit's current density, so VBN is the 10 uA unit
* gate. The rppd carries no DC and filters the gate line with its wire load.
xmin IBIAS IBIAS VSSA VSSA sg13_hv_nmos w=20u l=20u ng=2
xcw1 VBN VSSA cparasitic c=50f
xrbn IBIAS VBN VSSA rppd w=1u l=10u

* PMOS unit reference
xmnp VBP VBN VSSA VSSA sg13_hv_nmos w=40u l=20u ng=4
xmp VBP VBP VDDA VDDA sg13_hv_pmos w=40u l=5u ng=4
xcw2 VBP VSSA cparasitic c=50f

* NMOS cascode reference
* A narrow diode leaves about 0.3 V across the folding sources below the
* cascodes. Its width splits the bottom stack's room between the cascodes at
* ff_hot and the sources at ss_cold. Half a unit is enough, because only gates
* hang on these lines.
xmpc VBNC VBP VDDA VDDA sg13_hv_pmos w=20u l=5u ng=2
xmnc VBNC VBNC VSSA VSSA sg13_hv_nmos w=1.2u l=3u

* PMOS cascode reference
* The width places DNP so that the top source at 60 uA and its cascode with
* GP near VDDA both keep room.
xmnpc VBPC VBN VSSA VSSA sg13_hv_nmos w=20u l=20u ng=2
xmppc VBPC VBPC VDDA VDDA sg13_hv_pmos w=1.25u l=1.5u

* Square-root loop reference
xmsq IREF_SQ VBN VSSA VSSA sg13_hv_nmos w=40u l=20u ng=4

* Class-AB stack currents
xmabn IABN VBP VDDA VDDA sg13_hv_pmos w=40u l=5u ng=4
xmabp IABP VBN VSSA VSSA sg13_hv_nmos w=40u l=20u ng=4

* Switch reference at VDDA/2
* Two equal PMOS diodes, each in its own well at its source, split VDDA
* exactly in half. They draw about 3 uA, because at 1 uA a gmin of 1e-6
* pulled VSW down to 0.3 V and the operating point search stalled there.
xmsw1 VSW VSW VDDA VDDA sg13_hv_pmos w=5u l=20u
xmsw2 VSSA VSSA VSW VSW sg13_hv_pmos w=5u l=20u
xcw3 VSW VSSA cparasitic c=20f
.ends bias
