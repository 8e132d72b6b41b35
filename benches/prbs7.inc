* written by python3 -m receiver.stimulus; do not edit
* PRBS7 at 1 Gb/s, 8 run-in bits then two periods, 20 uApp on a 12 uA mean, 100 ps edges
.param prbs_lead=2e-08 prbs_bits=262 prbs_run_in=8
ipd cathode iin pwl(
+ 0.0000e+00 1.2000e-05 1.9937e-08 1.2000e-05 2.0063e-08 2.0000e-06 2.0937e-08 2.0000e-06
+ 2.1063e-08 2.2000e-05 2.7937e-08 2.2000e-05 2.8063e-08 2.0000e-06 3.3938e-08 2.0000e-06
+ 3.4062e-08 2.2000e-05 3.4938e-08 2.2000e-05 3.5063e-08 2.0000e-06 3.9938e-08 2.0000e-06
+ 4.0062e-08 2.2000e-05 4.1938e-08 2.2000e-05 4.2063e-08 2.0000e-06 4.5938e-08 2.0000e-06
+ 4.6062e-08 2.2000e-05 4.6937e-08 2.2000e-05 4.7062e-08 2.0000e-06 4.7938e-08 2.0000e-06
+ 4.8063e-08 2.2000e-05 4.8938e-08 2.2000e-05 4.9063e-08 2.0000e-06 5.1938e-08 2.0000e-06
+ 5.2063e-08 2.2000e-05 5.5938e-08 2.2000e-05 5.6063e-08 2.0000e-06 5.7938e-08 2.0000e-06
+ 5.8063e-08 2.2000e-05 5.8938e-08 2.2000e-05 5.9063e-08 2.0000e-06 6.1937e-08 2.0000e-06
+ 6.2063e-08 2.2000e-05 6.2937e-08 2.2000e-05 6.3062e-08 2.0000e-06 6.3937e-08 2.0000e-06
+ 6.4063e-08 2.2000e-05 6.5938e-08 2.2000e-05 6.6063e-08 2.0000e-06 6.7937e-08 2.0000e-06
+ 6.8063e-08 2.2000e-05 7.0937e-08 2.2000e-05 7.1063e-08 2.0000e-06 7.1938e-08 2.0000e-06
+ 7.2063e-08 2.2000e-05 7.2938e-08 2.2000e-05 7.3063e-08 2.0000e-06 7.3937e-08 2.0000e-06
+ 7.4063e-08 2.2000e-05 7.4937e-08 2.2000e-05 7.5063e-08 2.0000e-06 7.6937e-08 2.0000e-06
+ 7.7063e-08 2.2000e-05 8.1937e-08 2.2000e-05 8.2062e-08 2.0000e-06 8.2938e-08 2.0000e-06
+ 8.3063e-08 2.2000e-05 8.3938e-08 2.2000e-05 8.4063e-08 2.0000e-06 8.7937e-08 2.0000e-06
+ 8.8062e-08 2.2000e-05 9.0938e-08 2.2000e-05 9.1063e-08 2.0000e-06 9.3937e-08 2.0000e-06
+ 9.4062e-08 2.2000e-05 9.4938e-08 2.2000e-05 9.5063e-08 2.0000e-06 9.6938e-08 2.0000e-06
+ 9.7063e-08 2.2000e-05 9.7937e-08 2.2000e-05 9.8063e-08 2.0000e-06 9.9937e-08 2.0000e-06
+ 1.0006e-07 2.2000e-05 1.0194e-07 2.2000e-05 1.0206e-07 2.0000e-06 1.0294e-07 2.0000e-06
+ 1.0306e-07 2.2000e-05 1.0494e-07 2.2000e-05 1.0506e-07 2.0000e-06 1.0594e-07 2.0000e-06
+ 1.0606e-07 2.2000e-05 1.0694e-07 2.2000e-05 1.0706e-07 2.0000e-06 1.0794e-07 2.0000e-06
+ 1.0806e-07 2.2000e-05 1.0994e-07 2.2000e-05 1.1006e-07 2.0000e-06 1.1094e-07 2.0000e-06
+ 1.1106e-07 2.2000e-05 1.1494e-07 2.2000e-05 1.1506e-07 2.0000e-06 1.1594e-07 2.0000e-06
+ 1.1606e-07 2.2000e-05 1.1794e-07 2.2000e-05 1.1806e-07 2.0000e-06 1.2094e-07 2.0000e-06
+ 1.2106e-07 2.2000e-05 1.2294e-07 2.2000e-05 1.2306e-07 2.0000e-06 1.2394e-07 2.0000e-06
+ 1.2406e-07 2.2000e-05 1.2494e-07 2.2000e-05 1.2506e-07 2.0000e-06 1.2694e-07 2.0000e-06
+ 1.2706e-07 2.2000e-05 1.2794e-07 2.2000e-05 1.2806e-07 2.0000e-06 1.2894e-07 2.0000e-06
+ 1.2906e-07 2.2000e-05 1.3194e-07 2.2000e-05 1.3206e-07 2.0000e-06 1.3294e-07 2.0000e-06
+ 1.3306e-07 2.2000e-05 1.3594e-07 2.2000e-05 1.3606e-07 2.0000e-06 1.3794e-07 2.0000e-06
+ 1.3806e-07 2.2000e-05 1.3994e-07 2.2000e-05 1.4006e-07 2.0000e-06 1.4194e-07 2.0000e-06
+ 1.4206e-07 2.2000e-05 1.4294e-07 2.2000e-05 1.4306e-07 2.0000e-06 1.4394e-07 2.0000e-06
+ 1.4406e-07 2.2000e-05 1.4494e-07 2.2000e-05 1.4506e-07 2.0000e-06 1.4594e-07 2.0000e-06
+ 1.4606e-07 2.2000e-05 1.4694e-07 2.2000e-05 1.4706e-07 2.0000e-06 1.4794e-07 2.0000e-06
+ 1.4806e-07 2.2000e-05 1.5494e-07 2.2000e-05 1.5506e-07 2.0000e-06 1.6094e-07 2.0000e-06
+ 1.6106e-07 2.2000e-05 1.6194e-07 2.2000e-05 1.6206e-07 2.0000e-06 1.6694e-07 2.0000e-06
+ 1.6706e-07 2.2000e-05 1.6894e-07 2.2000e-05 1.6906e-07 2.0000e-06 1.7294e-07 2.0000e-06
+ 1.7306e-07 2.2000e-05 1.7394e-07 2.2000e-05 1.7406e-07 2.0000e-06 1.7494e-07 2.0000e-06
+ 1.7506e-07 2.2000e-05 1.7594e-07 2.2000e-05 1.7606e-07 2.0000e-06 1.7894e-07 2.0000e-06
+ 1.7906e-07 2.2000e-05 1.8294e-07 2.2000e-05 1.8306e-07 2.0000e-06 1.8494e-07 2.0000e-06
+ 1.8506e-07 2.2000e-05 1.8594e-07 2.2000e-05 1.8606e-07 2.0000e-06 1.8894e-07 2.0000e-06
+ 1.8906e-07 2.2000e-05 1.8994e-07 2.2000e-05 1.9006e-07 2.0000e-06 1.9094e-07 2.0000e-06
+ 1.9106e-07 2.2000e-05 1.9294e-07 2.2000e-05 1.9306e-07 2.0000e-06 1.9494e-07 2.0000e-06
+ 1.9506e-07 2.2000e-05 1.9794e-07 2.2000e-05 1.9806e-07 2.0000e-06 1.9894e-07 2.0000e-06
+ 1.9906e-07 2.2000e-05 1.9994e-07 2.2000e-05 2.0006e-07 2.0000e-06 2.0094e-07 2.0000e-06
+ 2.0106e-07 2.2000e-05 2.0194e-07 2.2000e-05 2.0206e-07 2.0000e-06 2.0394e-07 2.0000e-06
+ 2.0406e-07 2.2000e-05 2.0894e-07 2.2000e-05 2.0906e-07 2.0000e-06 2.0994e-07 2.0000e-06
+ 2.1006e-07 2.2000e-05 2.1094e-07 2.2000e-05 2.1106e-07 2.0000e-06 2.1494e-07 2.0000e-06
+ 2.1506e-07 2.2000e-05 2.1794e-07 2.2000e-05 2.1806e-07 2.0000e-06 2.2094e-07 2.0000e-06
+ 2.2106e-07 2.2000e-05 2.2194e-07 2.2000e-05 2.2206e-07 2.0000e-06 2.2394e-07 2.0000e-06
+ 2.2406e-07 2.2000e-05 2.2494e-07 2.2000e-05 2.2506e-07 2.0000e-06 2.2694e-07 2.0000e-06
+ 2.2706e-07 2.2000e-05 2.2894e-07 2.2000e-05 2.2906e-07 2.0000e-06 2.2994e-07 2.0000e-06
+ 2.3006e-07 2.2000e-05 2.3194e-07 2.2000e-05 2.3206e-07 2.0000e-06 2.3294e-07 2.0000e-06
+ 2.3306e-07 2.2000e-05 2.3394e-07 2.2000e-05 2.3406e-07 2.0000e-06 2.3494e-07 2.0000e-06
+ 2.3506e-07 2.2000e-05 2.3694e-07 2.2000e-05 2.3706e-07 2.0000e-06 2.3794e-07 2.0000e-06
+ 2.3806e-07 2.2000e-05 2.4194e-07 2.2000e-05 2.4206e-07 2.0000e-06 2.4294e-07 2.0000e-06
+ 2.4306e-07 2.2000e-05 2.4494e-07 2.2000e-05 2.4506e-07 2.0000e-06 2.4794e-07 2.0000e-06
+ 2.4806e-07 2.2000e-05 2.4994e-07 2.2000e-05 2.5006e-07 2.0000e-06 2.5094e-07 2.0000e-06
+ 2.5106e-07 2.2000e-05 2.5194e-07 2.2000e-05 2.5206e-07 2.0000e-06 2.5394e-07 2.0000e-06
+ 2.5406e-07 2.2000e-05 2.5494e-07 2.2000e-05 2.5506e-07 2.0000e-06 2.5594e-07 2.0000e-06
+ 2.5606e-07 2.2000e-05 2.5894e-07 2.2000e-05 2.5906e-07 2.0000e-06 2.5994e-07 2.0000e-06
+ 2.6006e-07 2.2000e-05 2.6294e-07 2.2000e-05 2.6306e-07 2.0000e-06 2.6494e-07 2.0000e-06
+ 2.6506e-07 2.2000e-05 2.6694e-07 2.2000e-05 2.6706e-07 2.0000e-06 2.6894e-07 2.0000e-06
+ 2.6906e-07 2.2000e-05 2.6994e-07 2.2000e-05 2.7006e-07 2.0000e-06 2.7094e-07 2.0000e-06
+ 2.7106e-07 2.2000e-05 2.7194e-07 2.2000e-05 2.7206e-07 2.0000e-06 2.7294e-07 2.0000e-06
+ 2.7306e-07 2.2000e-05 2.7394e-07 2.2000e-05 2.7406e-07 2.0000e-06 2.7494e-07 2.0000e-06
+ 2.7506e-07 2.2000e-05 2.8200e-07 2.2000e-05
+ )
