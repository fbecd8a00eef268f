# Crossings

The three sign-off corners move process, supply, temperature and passives together. `make crossings` runs each block's shortest bench at four more corners of `benches/crossings.toml`, where they move apart, and exits non-zero when any row misses there. It is run outside CI. The corners are:

| Corner | Transistors | Supply | Temperature | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 1.14 V | -40 °C | wcs |
| ff_hot_low | ff | 1.14 V | 105 °C | bcs |
| ss_fast_passives | ss | 1.14 V | 105 °C | bcs |
| ff_slow_passives | ff | 1.26 V | -40 °C | wcs |

The counter bench, which carries the retime's CKR2 rows, also runs at the other eight crossings of 1.14 and 1.26 V with -40 and 105 °C for each kind of transistor: tt_cold_low, tt_cold_high, tt_hot_low and tt_hot_high with typical passives, ss_cold_high and ss_hot_high with wcs passives, and ff_cold_low and ff_hot_high with bcs passives.

## Results

Each figure comes from `signoff sim benches/crossings.toml BENCH --corner ss_cold,ff_hot_low,ss_fast_passives,ff_slow_passives --samples 0 -j 2` on the schematic, which is what `make crossings` runs. The divider, lo_buffer, ref_buffer and tdc rows come from commit 2938b79, after the DCO's pushing changes and the retime, counter and ckv_buffer changes of that time. The dco rows come from commit 9ee0d41, after the ckv_buffer gained its preamplifier, and the counter rows from commit 3ed07fa, after the CKR2 flop took the CKR flop's master.

| Bench | Row | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives | Limit |
|---|---|---|---|---|---|---|
| divider | divider_toggle | toggles, 620 mV | toggles, 651 mV | toggles, 261 mV | toggles, 904 mV | toggles |
| lo_buffer | lo_push | -13.9 ps/V | -7.7 ps/V | -10.0 ps/V | -3.5 ps/V | within 15 ps/V |
| ref_buffer | fref_push | -7.4 ps/V | 1.8 ps/V | **297.8 ps/V** | 41.5 ps/V | within 100 ps/V |
| counter | counter_count | **13** | 0 | 0 | 0 | 0 |
| counter | ckr2_lag_min, ckr2_lag_max | 0.979 to 1.016 | 0.983 to 0.986 | 0.979 to 0.986 | 0.986 to 0.990 | 0.9 to 1.1 periods |
| tdc | tdc_step | 15.46 ps | 11.57 ps | 17.24 ps | 8.47 ps | at most 20 ps |
| tdc | tdc_range | 400 ps | 550 ps | 400 ps | 450 ps | at least 290 ps |
| dco | dco_fmin | 3.241 GHz | 3.298 GHz | 3.379 GHz | 3.184 GHz | at most 3.52 GHz |
| dco | dco_fmax | 4.065 GHz | 3.961 GHz | 4.088 GHz | 3.976 GHz | at least 3.68 GHz |
| dco | dco_overlap | 44.9 MHz | 53.1 MHz | 48.4 MHz | 53.0 MHz | at least 1 MHz |
| dco | dco_startup | 1.60 | 2.11 | 1.86 | 1.77 | at least 1.5 |

The counter bench drives the ckv_buffer at 3.68 GHz with the swing that a short DCO run gives at each corner, 0.21 V a side at ss_cold. Its CKR2 rows, CKR2 - CKR in DCO periods over its 14 captures, at the other eight crossings:

| Corner | tt_cold_low | tt_cold_high | tt_hot_low | tt_hot_high | ss_cold_high | ss_hot_high | ff_cold_low | ff_hot_high |
|---|---|---|---|---|---|---|---|---|
| CKR2 - CKR, periods | 0.983 to 0.986 | 0.983 to 0.990 | 0.979 to 0.983 | 0.983 to 0.986 | 0.979 to 0.983 | 0.979 to 0.983 | 0.986 to 0.990 | 0.986 to 0.990 |
| counter_count | 0 | 0 | 0 | 0 | 0 | 0 | 0 | 0 |

These come from `signoff sim benches/crossings.toml counter` at all twelve crossings with `--samples 0 -j 3` on commit 3ed07fa, the counter part of `make crossings`. At 3.52 GHz (`--at period=284.09p`, same commit), ss_cold, ss and tt_hot_low give 0.975 to 0.982 periods and no counter error.

The divider's swing is its differential output in mV. The dco bench also prints the CKV duty, which is 35.7 % at ss_cold and 50.7 % at ss_fast_passives. The dco bench's core power row applies at tt only and is not listed.

## Misses

Two benches miss at a crossing, so `make crossings` exits non-zero. None of these corners is a sign-off corner, and the three sign-off corners meet the same rows.

- **ref_buffer at ss_fast_passives.** The fast rppd tail resistors raise the latch stage's current, and its 1 um cross-coupled PMOS loads then lift x only to 0.70 V, so the output inverters switch late and steeply with VDD. Three changes were tried and none held the pushing within 100 ps/V at all four crossings (the design failures list them). The miss stands as row crossing_fref_push in `signoff/pending`.
- **counter at ss_cold.** On the tank's 0.21 V a side at 3.68 GHz, the ckv_buffer's CKVB peaks short of the rail, and the counter loses edges after the reset release and once more while counting, so 13 of 14 captures differ from the edges counted in the waveform. At 3.52 GHz the same corner counts no error. The counter also miscounts below 3.68 GHz in coarse band 19, the band that the search can end on near the top of the range at this crossing, so the loop cannot be relied on to lock there. The miss stands as row crossing_counter_count in `signoff/pending`.
