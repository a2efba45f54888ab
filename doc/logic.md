# Logic

## adc_correct (built)

| port | width | meaning |
|---|---|---|
| clk | 1 | bench clock; odd stages are captured on its rising edge, even stages and the flash on its falling edge |
| rst_n | 1 | asynchronous reset, active low; DOUT reads 64 |
| dp, dm | 7 + 7 | each stage's latched decision pair: dp[k] = [d_k = +1], dm[k] = [d_k = -1] |
| flash | 7 | thermometer code of the flash |
| coeffs | 256 | sixteen Q7.9 weights: w_0, w_1+ .. w_7+, w_1- .. w_7-, w_F |
| dout | 7 | DOUT = sat_0..127(round(y) + 64) |

The sum is y = w_0 + sum_k (w_k+ [d_k = +1] - w_k- [d_k = -1]) + w_F (flash - 3.5),
accumulated with an eighth integer bit (Q8.9) and saturated, so that a full-scale input never
wraps. Latency is six clock cycles from the sampling edge of stage 1 to DOUT.

## adc_lms (not built yet)

The test-mode engine runs sign-data LMS against REF_WORD[11:0]. REF_WORD is unsigned offset
binary on the DOUT scale in Q7.5: 64.0 is the ideal code for a 0 V input, and the word spans
0 to 127.97. The engine forms e = REF_WORD - 64 - y with y the zero-centred sum above, so a
tester that streams ideal codes drives every weight to its true value. Each weight moves by
w_j += mu_j sgn(x_j) e with the signed regressors x_k+ = [d_k = +1], x_k- = -[d_k = -1],
x_F = flash - 3.5, x_0 = 1. Its bench must check known REF_WORD values at the pins.
