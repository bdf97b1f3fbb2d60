# Crossing runs

The sign-off corners pair slow with cold and low supply, and fast with hot and high supply. We ran each block's shortest bench once more at the crossings that the specification's ranges also allow, with the drawn core from its extracted netlist and the other blocks as schematics. CI does not run these. The command was `make crossings`, which runs `signoff sim crossings/crossings.toml BENCH --corner CORNER --samples 0` for the benches startup, loop, noise and testpad. The startup bench also runs at -40 and 85 C at every corner, as its settle row asks. The runs were made on the present circuits before the start-up benches' reset edge was written in 0.25 ns pieces, and before the dip bench existed.

| Corner | Process | Passives and npn | Temperature | vdd |
|---|---|---|---|---|
| ss_hot_low | ss | wcs | 85 C | 3.0 V |
| ff_cold_low | ff | bcs | -40 C | 3.0 V |
| fast_hot_low | ff | bcs | 85 C | 3.0 V |
| ss_fast_passives | ss | bcs | 27 C | 3.3 V |
| ff_slow_passives | ff | wcs | 27 C | 3.3 V |

## Results

| Figure | Limit | ss_hot_low | ff_cold_low | fast_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|
| vout_v (V) | 1.164 to 1.236 | 1.2066 | 1.1951 | 1.1931 | 1.1953 | 1.2062 |
| settle_us | at most 50 | 0 | 0 | 0 | 0 | 0 |
| vref_peak_v (V) | at most 1.32 | 1.2066 | 1.2113 | 1.2132 | 1.2000 | 1.2203 |
| idd_ua | at most 120 at tt | 106.8 | 85.1 | 130.5 | 109.7 | 89.9 |
| pm_deg | at least 55 | 69.4 | 64.3 | 67.2 | 66.1 | 68.7 |
| p2_ratio | at least 2.2 | 3.68 | 3.21 | 3.43 | 3.22 | 3.60 |
| z_ratio | at least 10 | 17.4 | 17.4 | 13.2 | 22.0 | 12.5 |
| vn_10k_nv | at most 400 (250 stretch) | 253.3 | 179.1 | 231.4 | 214.6 | 221.3 |
| vbe_err_uv | at most 1000 | 0.2 | 0.4 | 0.1 | 0.4 | 0.1 |
| ptat_err_uv | at most 1000 | 23.9 | 6.5 | 4.6 | 4.7 | 37.7 |
| vref_err_uv | at most 1000 | 9 | 1 | 1 | 1 | 7 |
| m6_least_ua during the vref selection | | 25.9 | 13.8 | 32.1 | 23.7 | 19.2 |

The highest start-up peak over the extra temperatures was 1.2585 V (ff_slow_passives at -40 C), and every start-up settled before its ramp ended.

## What missed

- noise_10k_stretch: 253.3 nV/rtHz at ss_hot_low, against the 250 nV/rtHz stretch row, which gates nothing. The binding 400 nV/rtHz row holds there. Its shares are those of tt (pair 44 %, mirror 23 %, core resistors 25 %, npn 8 %), so the rise is spread over the blocks. It is listed in signoff/pending.
- Supply current reaches 130.5 uA at fast_hot_low (ff, 85 C, 3.0 V). The specification's 120 uA row holds at the typical corner alone, where it is 98.9 uA. The datasheet will give the largest current over the corners.

No block stopped working at a crossing, and no run failed to give a value. `make crossings` exits non-zero only for a run that gives no value. In the recorded run it also stopped on the supply-current figure of fast_hot_low, which an earlier form of the target counted as a failure.


## After the headroom sizes and the supply detector

`make -j3 crossings` ran again at commit d457d0a, with the two review crossings ff_cold_high_slow_res (ff, -40 C, 3.6 V, rppd wcs) and ss_hot_low_fast_res (ss, 85 C, 3.0 V, rppd bcs) and the skewed MOS crossings sf_hot, fs_hot (85 C, 3.6 V), sf_cold and fs_cold (-40 C, 3.0 V), where only loop and headroom run. A dash marks a bench that the target does not run there. testpad at ff_slow_passives had not finished when this record was written and gives no figure here.

| Figure | ss_hot_low | ff_cold_low | fast_hot_low | ss_fast_passives | ff_slow_passives | ff_cold_high_slow_res | ss_hot_low_fast_res | sf_hot | fs_hot | sf_cold | fs_cold |
|---|---|---|---|---|---|---|---|---|---|---|---|
| headroom.least_headroom_mv | 239.78 | 170.25 | 211.04 | 204.82 | 227.03 | 178.1 | 212.31 | 172.12 | 254.12 | 171.59 | 165.97 |
| loop.pm_deg | 70.585 | 65.231 | 67.97 | 67.525 | 69.47 | 66.537 | 69.454 | 69.215 | 69.725 | 66.299 | 66.938 |
| loop.tdc_db | 45.595 | 47.047 | 44.446 | 46.494 | 47.331 | 47.778 | 44.372 | 44.289 | 45.519 | 47.515 | 47.494 |
| loop.p2_ratio | 3.514 | 2.6884 | 3.6606 | 2.8982 | 3.3606 | 2.6615 | 3.1738 | 3.8038 | 3.3876 | 3.0592 | 3.1303 |
| loop.z_ratio | 16.028 | 20.215 | 16.593 | 18.833 | 16.751 | 20.355 | 17.867 | 16.569 | 15.894 | 23.195 | 21.983 |
| noise.vn_10k_nv | 262.81 | 184.76 | 240.49 | 222.42 | 228.6 | 196.37 | 248.48 | - | - | - | - |
| startup.vout_v | 1.2072 | 1.1952 | 1.1942 | 1.1956 | 1.2063 | 1.1961 | 1.2028 | - | - | - | - |
| startup.idd_ua | 107.23 | 85.65 | 131.13 | 110.13 | 90.562 | 70.994 | 130.78 | - | - | - | - |
| startup.vref_peak_v | 1.2259 | 1.1952 | 1.2108 | 1.2012 | 1.2074 | 1.2504 | 1.2224 | - | - | - | - |
| testpad.vbe_err_uv | 116.4 | 126.6 | 93.1 | 109.3 | - | 154.2 | 95 | - | - | - | - |
| testpad.vref_err_uv | 422 | 324 | 332 | 328 | - | 397 | 336 | - | - | - | - |
| testpad.select_vref_pct | 0.01897..0.53993 | 0.017989..0.49649 | 0.015241..0.55646 | 0.020325..0.54385 | - | 0.017557..0.4568 | 0.019039..0.57515 | - | - | - | - |

The select_vref_pct cell gives the least and the largest departure over the four selection frames. headroom ran on the schematic core.

- noise_10k_stretch misses at ss_hot_low (262.8 nV/rtHz, 253.3 before the mirror was resized) against the stretch row's 250, which gates nothing. ss_hot_low_fast_res gives 248.5. It stays in signoff/pending.
- Supply current is 131.1 uA at fast_hot_low and 130.8 uA at ss_hot_low_fast_res, against the specification's 120 uA at the typical corner alone.
- Every other row holds at every crossing run, loop_gain_dc included (least 44.3 dB at sf_hot), and the least VDS - VDSAT over the amplifier and bias devices is 166 mV (fs_cold).

## Ramps and dips

`make -j3 edges` at commit d457d0a ran fastramp with ramps of 1 us, 10 us, 100 us and 1 ms, and fastdip with dips to 0.8 then 1.0 V and to 0.7 then 1.7 V, each with 1 us and 10 us edges, at tt, slow_cold and fast_hot, each at -40 and 85 C, with the drawn core from its extracted netlist. The figure is vref's highest value in volts (limit 1.32 V), and for the dips the recovery in parentheses (largest departure from the final value from 50 us after each return, limit 1 %).

| Case | Temperature (C) | tt | slow_cold | fast_hot |
|---|---|---|---|---|
| dips 0.8 and 1.0 V, edges 1u | -40 | 1.1983 (0 %) | 1.2033 (0 %) | 1.2433 (0 %) |
| dips 0.8 and 1.0 V, edges 1u | 85 | 1.4017 (0 %) | 1.4323 (0 %) | 1.2513 (0 %) |
| dips 0.8 and 1.0 V, edges 10u | -40 | 1.2359 (0 %) | 1.2488 (0 %) | 1.2392 (0 %) |
| dips 0.8 and 1.0 V, edges 10u | 85 | 1.2243 (0 %) | 1.2337 (0 %) | 1.2119 (0 %) |
| dips 0.7 and 1.7 V, edges 1u | -40 | 1.3124 (0 %) | 1.289 (0 %) | 1.3286 (0 %) |
| dips 0.7 and 1.7 V, edges 1u | 85 | 1.402 (0 %) | 1.3126 (0 %) | 1.3727 (0 %) |
| dips 0.7 and 1.7 V, edges 10u | -40 | 1.2362 (0 %) | 1.2495 (0 %) | 1.2235 (0 %) |
| dips 0.7 and 1.7 V, edges 10u | 85 | 1.2236 (0 %) | 1.2305 (0 %) | 1.2213 (0 %) |
| ramp 1u | -40 | 1.1983 | 1.2033 | 1.244 |
| ramp 1u | 85 | 1.2084 | 1.2257 | 1.1989 |
| ramp 10u | -40 | 1.1983 | 1.2033 | 1.1952 |
| ramp 10u | 85 | 1.2108 | 1.2259 | 1.2051 |
| ramp 100u | -40 | 1.1983 | 1.2033 | 1.1952 |
| ramp 100u | 85 | 1.3706 | 1.4026 | 1.3362 |
| ramp 1m | -40 | 1.1983 | 1.2033 | 1.1952 |
| ramp 1m | 85 | 1.1992 | 1.2072 | 1.1942 |

Every 10 us edge, every 1 ms ramp and every case at -40 C except the 1 us dip to 0.7 V at fast_hot stays at most 1.32 V, and every dip recovers. These miss:

- the 100 us ramp at 85 C, at every corner (1.3362 to 1.4026 V);
- the 1 us dips to 0.8 and 1.0 V at 85 C, at tt (1.4017 V) and slow_cold (1.4323 V);
- the 1 us dips to 0.7 and 1.7 V at 85 C, at tt (1.402 V) and fast_hot (1.3727 V), and at -40 C at fast_hot (1.3286 V).

CI runs the 1 us ramp at both temperature ends and the 1 us dips to 0.8 and 1.0 V at each corner's own temperature, where they are met. The misses stand in signoff/pending.

## Dense sweep of ramps and dips

`make -j6 edges` runs fastramp and fastdip over the whole of the specification's ranges at tt, slow_cold and fast_hot, each at -40 and 85 C:

- power-on ramps of 1, 2, 3, 5 and 7 us in each decade from 1 us to 1 ms (16 ramps)
- dips to 0.5 to 2.0 V in steps of 0.1 V and to 2.2, 2.4, 2.6 and 2.8 V, each with edges of 1, 2, 5 and 10 us

Each run is one `signoff sim` with its own folder under build/scratch/edges. fastdip makes two dips in one run, so the levels go in pairs (0.5 and 0.6 V, 0.7 and 0.8 V and so on). The second dip starts 80 us after the first has returned, when vref has settled again, and the pairing halves the number of 10 us start-ups, which take about a third of a dip run. That gives 96 ramp runs and 240 dip runs. A run whose log holds no figures stops make and leaves its log beside the target as .part.

agref/edges.py reads the logs and rewrites the block below. It refuses a log without figures as well, so a partial record is never written. The limits come from the rows startup_fast_peak, fast_dip_peak and fast_dip_recovery in signoff/agref.toml. A miss is not a failure of the target, and misses are carried to signoff/pending by hand.

To keep the sweep short, both benches save v(vref) alone (fastramp also Qs's collector node for its VCE row), and fastdip steps at 0.5 us instead of 0.1 us. fastramp steps at a thousandth of its ramp but never below 0.1 us, as before, because steps of 0.5 us stopped the 1 us ramp at fast_hot and 85 C on timestep too small. The stop times are unchanged, because each record ends where its measurement window does, and most of a run is spent at the supply's edges rather than in the flat parts. Peaks moved by less than 0.1 mV in the cases we compared (the 100 us ramp at slow_cold and 85 C, 1.40264 against 1.40256 V, and the 0.8 V dip with 1 us edges at slow_cold and 85 C, 1.43228 against 1.43234 V). Steps of 5 us on the 1 ms ramp stopped on timestep too small. Run times in seconds at 85 C, slow_cold / fast_hot, one run each with other simulations on the machine, with fastramp at 0.5 us steps:

| Bench | Step 0.1 us, every node saved | New record |
|---|---|---|
| fastramp (1 us ramp) | 24.5 / 20.2 | 19.0 / 17.5 |
| fastdip (0.8 and 1.0 V, 1 us edges) | 57.3 / 57.3 | 46.7 / 51.1 |

From these the whole sweep takes about 40 minutes with six jobs.

The block below is the sweep on the kept start-up, which differs from that of Ramps and dips above only by Qs's cascode. The start-up changes that were tried for R23 were not kept (Design failures, Overshoot on supply edges when hot). The misses stand in signoff/pending (edges_hot), and CI judges the worst ramp times and dip levels in rows edge_ramp_peak, edge_dip_peak and edge_dip_levels_peak.

<!-- edges: generated by agref/edges.py from make edges, do not edit -->

`make edges EDGE_EDGES="1u 3u 10u" EDGE_DIPS="0.5_0.7 0.8_0.9 1.0_1.2 1.4_1.7 2.0_2.4 2.8_0.6" EDGE_RAMPS="1u 2u 5u 10u 20u 50u 100u 200u 500u 1m"` made 168 runs at commit 0a4937d, with the drawn core from its extracted netlist and the other blocks as schematics.
The ramps took 1 us, 2 us, 5 us, 10 us, 20 us, 50 us, 100 us, 200 us, 500 us and 1 ms. The dips went to 0.5, 0.6, 0.7, 0.8, 0.9, 1, 1.2, 1.4, 1.7, 2, 2.4 and 2.8 V with edges of 1 us, 3 us and 10 us.
Peaks are vref's highest value (limit 1.32 V). The recovery error is vref's largest departure from its final value from 50 us after the supply returns, relative to that value (limit 1 %). A figure over its limit is in bold, and a dash marks a case that was not run.

| Corner | Temperature | Highest vref on a ramp | Highest vref on a dip | Largest recovery error | Cases over a limit |
|---|---|---|---|---|---|
| tt | -40 C | 1.2470 V (50 us ramp) | **1.3342 V** (1.4 V, 1 us edges) | 0 % | 1 of 46 |
| tt | 85 C | **1.3910 V** (50 us ramp) | **1.4020 V** (0.8 V, 3 us edges) | 0 % | 6 of 46 |
| slow_cold | -40 C | 1.2504 V (50 us ramp) | 1.3085 V (1.4 V, 1 us edges) | 0 % | 0 of 46 |
| slow_cold | 85 C | **1.4214 V** (50 us ramp) | **1.4323 V** (0.8 V, 1 us edges) | 0 % | 4 of 46 |
| fast_hot | -40 C | 1.2461 V (50 us ramp) | **1.3739 V** (1.4 V, 1 us edges) | 0 % | 3 of 46 |
| fast_hot | 85 C | **1.3609 V** (50 us ramp) | **1.3731 V** (0.7 V, 3 us edges) | 0 % | 6 of 46 |

Highest vref in volts on each ramp:

| Ramp | tt -40 C | tt 85 C | slow_cold -40 C | slow_cold 85 C | fast_hot -40 C | fast_hot 85 C |
|---|---|---|---|---|---|---|
| 1 us | 1.1983 | 1.2121 | 1.2033 | 1.2335 | 1.2198 | 1.2006 |
| 2 us | 1.1983 | 1.2122 | 1.2033 | 1.2335 | 1.2197 | 1.2006 |
| 5 us | 1.1983 | 1.2123 | 1.2033 | 1.2336 | 1.2184 | 1.2013 |
| 10 us | 1.1983 | 1.2191 | 1.2033 | 1.2373 | 1.1955 | 1.2138 |
| 20 us | 1.2085 | 1.2686 | 1.2125 | 1.2837 | 1.2069 | 1.2571 |
| 50 us | 1.2470 | **1.3910** | 1.2504 | **1.4214** | 1.2461 | **1.3609** |
| 100 us | 1.1983 | **1.3661** | 1.2033 | **1.4007** | 1.1952 | **1.3311** |
| 200 us | 1.1983 | 1.1993 | 1.2033 | 1.2073 | 1.1952 | 1.1942 |
| 500 us | 1.1983 | 1.1992 | 1.2033 | 1.2073 | 1.1952 | 1.1942 |
| 1 ms | 1.1983 | 1.1992 | 1.2033 | 1.2072 | 1.1952 | 1.1942 |

Highest vref in volts on each dip level, over its edges, with the edge that gave it:

| Dip to | tt -40 C | tt 85 C | slow_cold -40 C | slow_cold 85 C | fast_hot -40 C | fast_hot 85 C |
|---|---|---|---|---|---|---|
| 0.5 V | 1.2366 (10 us) | 1.2287 (10 us) | 1.2505 (10 us) | 1.2390 (10 us) | 1.2224 (10 us) | 1.2228 (10 us) |
| 0.6 V | 1.2364 (10 us) | 1.2314 (10 us) | 1.2500 (10 us) | 1.2399 (10 us) | 1.2231 (10 us) | 1.2266 (10 us) |
| 0.7 V | 1.2362 (10 us) | 1.2381 (10 us) | 1.2495 (10 us) | 1.2457 (10 us) | 1.2234 (10 us) | **1.3731** (3 us) |
| 0.8 V | 1.2359 (10 us) | **1.4020** (3 us) | 1.2488 (10 us) | **1.4323** (1 us) | 1.2239 (10 us) | 1.2088 (10 us) |
| 0.9 V | 1.2355 (10 us) | 1.2135 (10 us) | 1.2481 (10 us) | 1.2206 (10 us) | 1.2242 (10 us) | 1.2112 (10 us) |
| 1 V | 1.2351 (10 us) | 1.2382 (3 us) | 1.2472 (10 us) | 1.2357 (3 us) | 1.2392 (10 us) | 1.2514 (1 us) |
| 1.2 V | 1.3174 (1 us) | 1.3082 (1 us) | 1.2806 (1 us) | 1.2791 (1 us) | **1.3558** (1 us) | **1.3404** (1 us) |
| 1.4 V | **1.3342** (1 us) | **1.3391** (1 us) | 1.3085 (1 us) | 1.3132 (1 us) | **1.3739** (1 us) | **1.3684** (1 us) |
| 1.7 V | 1.3125 (1 us) | **1.3427** (1 us) | 1.2890 (1 us) | 1.3126 (1 us) | **1.3288** (1 us) | 1.2015 (1 us) |
| 2 V | 1.2596 (1 us) | 1.2027 (1 us) | 1.2506 (1 us) | 1.2110 (1 us) | 1.2744 (1 us) | 1.1973 (1 us) |
| 2.4 V | 1.2028 (1 us) | 1.2015 (1 us) | 1.2069 (1 us) | 1.2093 (1 us) | 1.2000 (1 us) | 1.1964 (1 us) |
| 2.8 V | 1.2004 (1 us) | 1.2004 (1 us) | 1.2043 (1 us) | 1.2078 (1 us) | 1.1979 (1 us) | 1.1956 (1 us) |

The cases over a limit:

| Corner | Temperature | Ramps over the limit | Dips over the limit | Recoveries over the limit |
|---|---|---|---|---|
| tt | -40 C | - | 1.4 V (1 us) | - |
| tt | 85 C | 50 us and 100 us | 0.8 V (1 and 3 us), 1.4 V (1 us), 1.7 V (1 us) | - |
| slow_cold | 85 C | 50 us and 100 us | 0.8 V (1 and 3 us) | - |
| fast_hot | -40 C | - | 1.2 V (1 us), 1.4 V (1 us), 1.7 V (1 us) | - |
| fast_hot | 85 C | 50 us and 100 us | 0.7 V (1 and 3 us), 1.2 V (1 us), 1.4 V (1 us) | - |

<!-- end of edges -->
