# Driver waveform at typ_1p20V_25C

This report was written by the main job, `bin/broscil flows/main.tcl -refine`, run at commit 285442b on 2026-12-21 on 8 cores. Every figure below comes from that run, except the straight-ramp Liberty's kit medians, which name their own run.

Every table of Broscil's Liberty is simulated with its related pin driven by one shape, the driver waveform broscil_gate, scaled so that its 20 to 80 % time is the index slew. The Liberty declares it as `normalized_driver_waveform` and names it on every input pin; signoff simulates the same shape, from signoff/waveform.toml.

## Measured edges

Each ring cell's first arc drives a stage of its own kind and a lumped load; the middle of three stages is measured, its first stage driven by a 60 ps ramp. Times are from the edge's 50 % point in units of its 20 to 80 % time.

| Cell | Load | Output | 1 % | 5 % | 10 % | 20 % | 30 % | 40 % | 50 % | 60 % | 70 % | 80 % | 90 % | 95 % | 99 % | Worst against the chosen shape |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 5 fF | rise | -0.811 | -0.701 | -0.598 | -0.434 | -0.288 | -0.146 | +0.000 | +0.157 | +0.335 | +0.566 | +0.979 | +1.495 | +2.267 | +0.388 at 95 % |
| sg13g2_inv_1 | 5 fF | fall | -0.961 | -0.822 | -0.693 | -0.490 | -0.317 | -0.156 | +0.000 | +0.157 | +0.322 | +0.510 | +0.785 | +1.071 | +2.057 | +0.151 at 99 % |
| sg13g2_inv_1 | 40 fF | rise | -0.927 | -0.759 | -0.634 | -0.450 | -0.296 | -0.149 | +0.000 | +0.157 | +0.333 | +0.550 | +0.883 | +1.209 | +1.985 | +0.102 at 95 % |
| sg13g2_inv_1 | 40 fF | fall | -1.103 | -0.887 | -0.730 | -0.504 | -0.321 | -0.157 | +0.000 | +0.155 | +0.316 | +0.496 | +0.742 | +0.958 | +1.482 | -0.424 at 99 % |
| sg13g2_inv_1 | 150 fF | rise | -0.962 | -0.772 | -0.641 | -0.453 | -0.297 | -0.149 | +0.000 | +0.157 | +0.332 | +0.547 | +0.872 | +1.177 | +1.877 | +0.070 at 95 % |
| sg13g2_inv_1 | 150 fF | fall | -1.150 | -0.903 | -0.737 | -0.506 | -0.322 | -0.157 | +0.000 | +0.155 | +0.315 | +0.494 | +0.735 | +0.944 | +1.408 | -0.499 at 99 % |
| sg13g2_nand2_2 | 5 fF | rise | -0.894 | -0.770 | -0.652 | -0.463 | -0.301 | -0.149 | +0.000 | +0.155 | +0.325 | +0.537 | +0.902 | +1.446 | +2.585 | +0.679 at 99 % |
| sg13g2_nand2_2 | 5 fF | fall | -0.801 | -0.708 | -0.612 | -0.447 | -0.296 | -0.149 | +0.000 | +0.156 | +0.329 | +0.553 | +0.982 | +1.412 | +2.067 | +0.305 at 95 % |
| sg13g2_nand2_2 | 40 fF | rise | -1.038 | -0.845 | -0.696 | -0.481 | -0.308 | -0.151 | +0.000 | +0.154 | +0.320 | +0.519 | +0.820 | +1.113 | +2.064 | +0.157 at 99 % |
| sg13g2_nand2_2 | 40 fF | fall | -0.922 | -0.782 | -0.662 | -0.474 | -0.310 | -0.154 | +0.000 | +0.158 | +0.326 | +0.526 | +0.828 | +1.128 | +1.839 | -0.067 at 99 % |
| sg13g2_nand2_2 | 150 fF | rise | -1.109 | -0.871 | -0.709 | -0.485 | -0.309 | -0.151 | +0.000 | +0.153 | +0.318 | +0.515 | +0.806 | +1.077 | +1.734 | -0.186 at 1 % |
| sg13g2_nand2_2 | 150 fF | fall | -0.976 | -0.805 | -0.675 | -0.480 | -0.313 | -0.155 | +0.000 | +0.157 | +0.325 | +0.520 | +0.805 | +1.069 | +1.679 | -0.227 at 99 % |
| sg13g2_nor2_1 | 5 fF | rise | -0.688 | -0.623 | -0.551 | -0.414 | -0.280 | -0.143 | +0.000 | +0.156 | +0.338 | +0.586 | +1.033 | +1.391 | +2.105 | +0.284 at 95 % |
| sg13g2_nor2_1 | 5 fF | fall | -1.123 | -0.922 | -0.758 | -0.519 | -0.328 | -0.159 | +0.000 | +0.155 | +0.314 | +0.481 | +0.698 | +0.888 | +1.453 | -0.453 at 99 % |
| sg13g2_nor2_1 | 40 fF | rise | -0.760 | -0.669 | -0.585 | -0.436 | -0.294 | -0.149 | +0.000 | +0.159 | +0.339 | +0.564 | +0.919 | +1.254 | +1.962 | +0.163 at 1 % |
| sg13g2_nor2_1 | 40 fF | fall | -1.278 | -0.985 | -0.793 | -0.533 | -0.334 | -0.161 | +0.000 | +0.153 | +0.304 | +0.467 | +0.677 | +0.854 | +1.242 | -0.664 at 99 % |
| sg13g2_nor2_1 | 150 fF | rise | -0.788 | -0.680 | -0.592 | -0.440 | -0.296 | -0.150 | +0.000 | +0.160 | +0.338 | +0.560 | +0.901 | +1.220 | +1.922 | +0.135 at 1 % |
| sg13g2_nor2_1 | 150 fF | fall | -1.324 | -0.999 | -0.799 | -0.534 | -0.333 | -0.160 | +0.000 | +0.152 | +0.303 | +0.466 | +0.676 | +0.852 | +1.226 | -0.680 at 99 % |
| sg13g2_a21oi_1 | 5 fF | rise | -0.742 | -0.663 | -0.581 | -0.431 | -0.288 | -0.146 | +0.000 | +0.157 | +0.336 | +0.569 | +0.981 | +1.496 | +2.365 | +0.459 at 99 % |
| sg13g2_a21oi_1 | 5 fF | fall | -1.028 | -0.864 | -0.722 | -0.505 | -0.323 | -0.157 | +0.000 | +0.154 | +0.313 | +0.495 | +0.760 | +1.023 | +1.927 | -0.105 at 1 % |
| sg13g2_a21oi_1 | 40 fF | rise | -0.823 | -0.712 | -0.612 | -0.447 | -0.297 | -0.150 | +0.000 | +0.158 | +0.334 | +0.553 | +0.895 | +1.230 | +2.005 | +0.123 at 95 % |
| sg13g2_a21oi_1 | 40 fF | fall | -1.136 | -0.906 | -0.743 | -0.513 | -0.326 | -0.159 | +0.000 | +0.155 | +0.311 | +0.487 | +0.736 | +0.961 | +1.495 | -0.411 at 99 % |
| sg13g2_a21oi_1 | 150 fF | rise | -0.872 | -0.730 | -0.621 | -0.451 | -0.299 | -0.150 | +0.000 | +0.158 | +0.333 | +0.549 | +0.880 | +1.194 | +1.904 | +0.087 at 95 % |
| sg13g2_a21oi_1 | 150 fF | fall | -1.169 | -0.914 | -0.747 | -0.513 | -0.326 | -0.158 | +0.000 | +0.154 | +0.311 | +0.487 | +0.735 | +0.957 | +1.452 | -0.454 at 99 % |
| sg13g2_mux2_1 | 5 fF | rise | -0.886 | -0.755 | -0.638 | -0.456 | -0.299 | -0.150 | +0.000 | +0.157 | +0.331 | +0.544 | +0.885 | +1.273 | +2.494 | +0.587 at 99 % |
| sg13g2_mux2_1 | 5 fF | fall | -1.073 | -0.908 | -0.755 | -0.520 | -0.329 | -0.159 | +0.000 | +0.155 | +0.310 | +0.480 | +0.708 | +0.916 | +1.710 | -0.197 at 99 % |
| sg13g2_mux2_1 | 40 fF | rise | -0.744 | -0.646 | -0.564 | -0.425 | -0.288 | -0.148 | +0.000 | +0.161 | +0.344 | +0.575 | +0.933 | +1.241 | +1.923 | +0.180 at 1 % |
| sg13g2_mux2_1 | 40 fF | fall | -0.924 | -0.772 | -0.653 | -0.469 | -0.309 | -0.155 | +0.000 | +0.160 | +0.332 | +0.531 | +0.809 | +1.058 | +1.596 | -0.310 at 99 % |
| sg13g2_mux2_1 | 150 fF | rise | -0.702 | -0.626 | -0.558 | -0.426 | -0.290 | -0.149 | +0.000 | +0.162 | +0.348 | +0.574 | +0.911 | +1.222 | +1.916 | +0.221 at 1 % |
| sg13g2_mux2_1 | 150 fF | fall | -0.804 | -0.692 | -0.604 | -0.453 | -0.306 | -0.155 | +0.000 | +0.164 | +0.341 | +0.547 | +0.828 | +1.071 | +1.597 | -0.309 at 99 % |
| sg13g2_buf_4 | 5 fF | rise | -0.958 | -0.820 | -0.691 | -0.487 | -0.314 | -0.155 | +0.000 | +0.156 | +0.321 | +0.513 | +0.801 | +1.101 | +2.301 | +0.395 at 99 % |
| sg13g2_buf_4 | 5 fF | fall | -0.939 | -0.820 | -0.699 | -0.499 | -0.324 | -0.160 | +0.000 | +0.159 | +0.322 | +0.501 | +0.741 | +0.963 | +1.908 | -0.144 at 95 % |
| sg13g2_buf_4 | 40 fF | rise | -0.849 | -0.725 | -0.617 | -0.447 | -0.296 | -0.150 | +0.000 | +0.159 | +0.336 | +0.553 | +0.885 | +1.211 | +1.949 | +0.104 at 95 % |
| sg13g2_buf_4 | 40 fF | fall | -0.886 | -0.768 | -0.657 | -0.475 | -0.312 | -0.156 | +0.000 | +0.160 | +0.331 | +0.525 | +0.794 | +1.035 | +1.614 | -0.292 at 99 % |
| sg13g2_buf_4 | 150 fF | rise | -0.760 | -0.656 | -0.572 | -0.430 | -0.292 | -0.150 | +0.000 | +0.161 | +0.344 | +0.570 | +0.913 | +1.220 | +1.899 | +0.163 at 1 % |
| sg13g2_buf_4 | 150 fF | fall | -0.814 | -0.706 | -0.614 | -0.457 | -0.307 | -0.156 | +0.000 | +0.163 | +0.339 | +0.543 | +0.826 | +1.067 | +1.579 | -0.328 at 99 % |

## Chosen shape

The median of the measured edges at each share; the ends at 0 and 100 % continue the first and last measured segments by a quarter of their length, since a gate's edge only nears its rails. The lowest and highest columns are the measured edges' times moved to the shape's time axis at their 50 % point, in units of the 20 to 80 % time.

| Share of swing | Time | Lowest measured | Highest measured | Rising edges' median | Falling edges' median |
|---|---|---|---|---|---|
| 0 % | 0.0000 | | | | |
| 1 % | 0.0381 | -0.3628 | 0.2734 | 0.1253 | -0.0409 |
| 5 % | 0.1903 | -0.0378 | 0.3380 | 0.2427 | 0.1182 |
| 10 % | 0.3090 | 0.1624 | 0.4105 | 0.3465 | 0.2506 |
| 20 % | 0.4951 | 0.4270 | 0.5469 | 0.5140 | 0.4600 |
| 30 % | 0.6540 | 0.6268 | 0.6812 | 0.6650 | 0.6395 |
| 40 % | 0.8084 | 0.8000 | 0.8179 | 0.8117 | 0.8044 |
| 50 % | 0.9612 | 0.9612 | 0.9612 | 0.9612 | 0.9612 |
| 60 % | 1.1182 | 1.1131 | 1.1249 | 1.1182 | 1.1170 |
| 70 % | 1.2911 | 1.2644 | 1.3094 | 1.2958 | 1.2802 |
| 80 % | 1.4951 | 1.4270 | 1.5469 | 1.5140 | 1.4600 |
| 90 % | 1.7878 | 1.6376 | 1.9941 | 1.8591 | 1.7119 |
| 95 % | 2.0684 | 1.8137 | 2.4568 | 2.1823 | 1.9538 |
| 99 % | 2.8676 | 2.1871 | 3.5466 | 2.9348 | 2.5580 |
| 100 % | 3.0673 | | | | |

Between 10 and 90 % of the swing every measured edge lies within 0.206 of the chosen shape, in units of its 20 to 80 % time; between 1 and 99 % within 0.680, the tails scattering most. Rising edges have longer upper tails than falling ones; one shape serves both, because signoff's configuration holds one.

## Pin capacitance

Rise and fall are written: each edge's charge by the time the cell's output crosses its delay threshold, over the pin's swing by then; the largest over the side states. The pin is one of four inputs on the second of two stages of sg13g2_inv_1, the first driven by the driver waveform at 96.6 ps, and the cell and every other input's cell carry 5 fF, so the pin's edge is a gate's edge at this corner. The slew window's charge, between the pin's own 20 and 80 % points over that part of the swing, moves most with the net the pin sits on. The whole edge's charge over the whole swing also counts the Miller charge that arrives while the pin's tail settles. Neither is written. The chains below ran with the written values.

| Cell | Pin | Rise (fF) | Fall (fF) | Slew window, rise (fF) | Slew window, fall (fF) | Whole edge, rise (fF) | Whole edge, fall (fF) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | 2.748 | 2.699 | 2.713 | 2.520 | 3.095 | 3.095 |
| sg13g2_nand2_2 | A | 5.361 | 5.420 | 5.413 | 5.490 | 6.193 | 6.193 |
| sg13g2_nand2_2 | B | 5.493 | 5.112 | 5.633 | 4.944 | 5.893 | 5.779 |
| sg13g2_nor2_1 | A | 2.739 | 2.774 | 2.627 | 2.699 | 3.052 | 3.052 |
| sg13g2_nor2_1 | B | 2.804 | 2.628 | 2.742 | 2.299 | 3.176 | 3.176 |
| sg13g2_a21oi_1 | A1 | 2.681 | 2.815 | 2.425 | 2.647 | 3.107 | 3.107 |
| sg13g2_a21oi_1 | A2 | 2.836 | 2.775 | 2.838 | 2.678 | 3.011 | 2.962 |
| sg13g2_a21oi_1 | B1 | 2.860 | 2.730 | 2.796 | 2.424 | 3.247 | 3.247 |
| sg13g2_mux2_1 | A0 | 3.040 | 2.944 | 2.555 | 2.373 | 3.117 | 3.117 |
| sg13g2_mux2_1 | A1 | 4.040 | 3.905 | 3.313 | 3.007 | 4.148 | 4.146 |
| sg13g2_mux2_1 | S | 5.207 | 5.091 | 4.943 | 4.473 | 5.237 | 5.187 |
| sg13g2_buf_4 | A | 3.901 | 3.851 | 3.367 | 3.289 | 4.135 | 4.135 |

## Chains

Eight stages alternating sg13g2_inv_1 and sg13g2_nand2_2 (B high), the same lumped load on every stage, the input driven in ngspice by the driver waveform at 60 ps; OpenSTA reads each Liberty with `set_load` on each net and `set_input_transition` at the input. The straight-ramp Liberty is the one committed before this change (tests/cases/broscil_ramp_typ_1p20V_25C.lib); its first stage meets a gate-shaped input it was not made for. A path must lie within 10 %; a stage is held to 5 % or 2 ps in the timing proof, and reported here.

| Load | Input | ngspice path (ns) | driver waveform: path error | worst stage | straight ramp: path error | worst stage |
|---|---|---|---|---|---|---|
| 5 fF | rise | 0.3535 | +3.86 % | u3 +6.26 % (+2.87 ps, past its bound) | -3.67 % | u8 -6.93 % (-2.49 ps, past its bound) |
| 5 fF | fall | 0.4524 | +3.50 % | u3 +7.31 % (+4.12 ps, past its bound) | -2.97 % | u8 -7.33 % (-3.66 ps, past its bound) |
| 40 fF | rise | 1.2169 | +2.75 % | u7 +4.35 % (+7.41 ps, within its bound) | -7.50 % | u7 -8.61 % (-14.67 ps, past its bound) |
| 40 fF | fall | 1.5950 | +1.82 % | u7 +4.90 % (+10.40 ps, within its bound) | -7.10 % | u8 -8.98 % (-17.41 ps, past its bound) |
| 150 fF | rise | 3.9141 | +2.32 % | u7 +3.99 % (+22.44 ps, within its bound) | -8.03 % | u7 -9.80 % (-55.07 ps, past its bound) |
| 150 fF | fall | 5.1694 | +1.76 % | u7 +4.83 % (+33.91 ps, within its bound) | -7.85 % | u8 -9.03 % (-58.26 ps, past its bound) |

Stages with the driver waveform Liberty, OpenSTA's delay against ngspice's:

| Load | Input | u1 | u2 | u3 | u4 | u5 | u6 | u7 | u8 |
|---|---|---|---|---|---|---|---|---|---|
| 5 fF | rise | +4.7% | +4.4% | +6.3% | +2.4% | +5.1% | +2.2% | +5.1% | -0.9% |
| 5 fF | fall | +4.9% | +2.0% | +7.3% | +0.6% | +6.8% | +0.5% | +6.8% | -1.9% |
| 40 fF | rise | +1.5% | +0.5% | +3.7% | +2.4% | +4.3% | +2.5% | +4.3% | +1.9% |
| 40 fF | fall | +1.6% | -2.2% | +4.1% | +0.3% | +4.9% | +0.4% | +4.9% | -0.1% |
| 150 fF | rise | +0.6% | -0.7% | +3.1% | +2.1% | +4.0% | +2.3% | +4.0% | +2.1% |
| 150 fF | fall | +0.6% | -2.8% | +3.9% | +0.5% | +4.8% | +0.7% | +4.8% | +0.5% |

Stages with the straight ramp Liberty, OpenSTA's delay against ngspice's:

| Load | Input | u1 | u2 | u3 | u4 | u5 | u6 | u7 | u8 |
|---|---|---|---|---|---|---|---|---|---|
| 5 fF | rise | -0.6% | -5.5% | -3.1% | -4.6% | -3.1% | -4.6% | -3.1% | -6.9% |
| 5 fF | fall | +0.2% | -5.1% | -1.0% | -4.8% | -1.0% | -4.8% | -1.0% | -7.3% |
| 40 fF | rise | -4.2% | -6.5% | -8.6% | -7.4% | -8.6% | -7.4% | -8.6% | -8.2% |
| 40 fF | fall | -2.7% | -7.7% | -6.8% | -8.2% | -6.8% | -8.2% | -6.8% | -9.0% |
| 150 fF | rise | -1.6% | -7.2% | -9.8% | -7.9% | -9.8% | -7.9% | -9.8% | -8.0% |
| 150 fF | fall | -1.0% | -8.5% | -8.2% | -8.8% | -8.2% | -8.8% | -8.2% | -9.0% |

## Kit median

Delays and slews against the kit's own tables of typ_1p20V_25C, by signoff's reference check; a signed median below zero means Broscil's values lie below the kit's.

| Figure | Straight ramp | Driver waveform |
|---|---|---|
| median error, whole table (signoff's kit_median_error_typ_1p20V_25C_extracted_pct) | 6.25 % | 1.82 % |
| signed median, whole table | -2.18 % | -0.38 % |
| median error on the kit's grid points | 4.62 % | 1.87 % |
| signed median on the kit's grid points | -4.00 % | -0.40 % |

The straight ramp's column is from `signoff run signoff/broscil.toml --only reference` on the Liberty of commit 9905ecf, written by the main job at 6e5c268 with a straight-ramp input, split by reference_split on 2026-12-20.
