# Summing-stage headroom

Each summing-stage device's least margin (VDS less the model's VDSS) over the corners tt, ss_cold, ff_hot, sf and fs. The cases are the open-loop common-mode sweep from 0.1 V to VDDA-0.1 V in 0.1 V steps and the unity-gain follower at 0.1 V, VDDA/2 and VDDA-0.1 V. The input is the common mode in the open loop and VIN in the follower. PMOS values are magnitudes.

| Device | Model | Least margin (mV) | VDS (V) | VDSS (V) | Corner | Case | Input (V) |
|---|---|---|---|---|---|---|---|
| xm1 | sg13_hv_pmos | 74.3 | 0.254 | 0.180 | ss_cold | open loop | 2.90 |
| xm2 | sg13_hv_pmos | 74.2 | 0.254 | 0.180 | ss_cold | open loop | 2.90 |
| xm3 | sg13_hv_pmos | 92.5 | 0.280 | 0.187 | ff_hot | follower | 0.10 |
| xm4 | sg13_hv_pmos | 62.2 | 0.250 | 0.187 | ff_hot | follower | 0.10 |
| xm5 | sg13_hv_pmos | 1093.4 | 1.216 | 0.122 | ss_cold | open loop | 0.10 |
| xm6 | sg13_hv_nmos | 1043.8 | 1.196 | 0.153 | ss_cold | open loop | 2.90 |
| xm7 | sg13_hv_pmos | 982.4 | 1.119 | 0.137 | ss_cold | follower | 0.10 |
| xm8 | sg13_hv_nmos | 1040.4 | 1.119 | 0.079 | ss_cold | follower | 0.10 |
| xm9 | sg13_hv_nmos | 75.9 | 0.270 | 0.194 | ff_hot | open loop | 3.50 |
| xm10 | sg13_hv_nmos | 74.7 | 0.269 | 0.194 | ff_hot | follower | 3.50 |
| xm11 | sg13_hv_nmos | 68.0 | 0.272 | 0.205 | ss_cold | open loop | 2.40 |
| xm12 | sg13_hv_nmos | 68.0 | 0.272 | 0.205 | ss_cold | follower | 2.90 |
| xmfp | sg13_hv_pmos | 1912.8 | 2.110 | 0.197 | ss_cold | open loop | 0.10 |
| xmfn | sg13_hv_nmos | 449.2 | 0.701 | 0.251 | ff_hot | open loop | 0.10 |
