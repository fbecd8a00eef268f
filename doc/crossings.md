# Crossings

The three sign-off corners move process, supply, temperature and passives together. `make crossings` runs each block's shortest bench at four more corners of `benches/crossings.toml`, where they move apart, and exits non-zero when any row misses there. It is run outside CI. The corners are:

| Corner | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 105 °C | bcs |
| ss_fast_passives | ss | 1.14 V | 105 °C | bcs |
| ff_slow_passives | ff | 1.26 V | -40 °C | wcs |

## Results

Each figure comes from `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives --samples 0 -j 2` on the schematic of this tree, which is what `make crossings` runs. The divider, lo_buffer and ref_buffer runs were made after the DCO's pushing changes and the counter, tdc and dco runs after the retime, counter and ckv_buffer changes.

| Bench | Row | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|
| divider | divider_toggle | toggles, 620 mV | toggles, 651 mV | toggles, 261 mV | toggles, 904 mV | toggles |
| lo_buffer | lo_push | -13.9 ps/V | -7.7 ps/V | -10.0 ps/V | -3.5 ps/V | within 15 ps/V |
| ref_buffer | fref_push | -7.4 ps/V | 1.8 ps/V | **297.8 ps/V** | 41.5 ps/V | within 100 ps/V |
| counter | counter_count | **13 errors** | 0 | 0 | 0 | 0 |
| tdc | tdc_step | 15.46 ps | 11.57 ps | 17.24 ps | 8.47 ps | at most 20 ps |
| tdc | tdc_range | 400 ps | 550 ps | 400 ps | 450 ps | at least 290 ps |
| dco | dco_fmin | **no figure** | 3.298 GHz | 3.384 GHz | 3.184 GHz | at most 3.52 GHz |
| dco | dco_fmax | **no figure** | 3.961 GHz | 4.095 GHz | 3.976 GHz | at least 3.68 GHz |
| dco | dco_overlap | **no figure** | 53.1 MHz | 48.5 MHz | 53.0 MHz | at least 1 MHz |
| dco | dco_startup | **no figure** | 2.11 | 1.87 | 1.77 | at least 1.5 |

The divider's swing is its differential output in mV. The dco bench's core power row applies at tt only and is not listed.

## Misses

Three benches miss at a crossing, so `make crossings` exits non-zero. None of these corners is a sign-off corner, and the three sign-off corners meet the same rows.

- **ref_buffer at ss_fast_passives.** The fast rppd tail resistors raise the latch stage's current, and its 1 um cross-coupled PMOS loads then lift x only to 0.70 V, so the output inverters switch late and steeply with VDD. Three changes were tried and none held the pushing within 100 ps/V at all four crossings (the design failures list them).
- **counter at ss_cold.** The counter bench counts 13 errors in its captures at ss and -40 °C, where it counts none at ss and 105 °C. It drives the ckv_buffer from its own tank-like source, so the DCO's swing plays no part. The cause was not analysed yet.
- **dco at ss_cold and ss_fast_passives.** The dco bench gives no figure at ss_cold, because CKV from the ckv_buffer never crosses half the supply there, and at ss_fast_passives CKV is high for only 9 % of the period. The tank still oscillates (its frequencies at the other crossings are met), but with the DCO's 1.7 mA tail the tank swing at slow transistors is below what the ckv_buffer needs. This is the likely cause of the loop bench's missing captures at ss, listed in `signoff/pending`.
