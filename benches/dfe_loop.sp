* dfe_loop: loop-unrolled one-tap half-rate DFE slice, PRBS7 at 16 Gb/s

Vss vss 0 0
Vcc vcc vss {vcc}
Vdd vdd vss {vdd}
Xbias vbt vcc vss bias_gen

* data through 50 ohm, PRBS7 (x^7 + x^6 + 1, seed all ones), 20 ps edges
* The main cursor is 120 mVpp differential and h1 is 40 mV. With h1 below half the main cursor
* both comparators of a path always agree, and the select would never reach the output.
Vinp sinp vss PWL(
+ 0.00p {vcc-0.125+0.0100}
+ 131.25p {vcc-0.125+0.0100}
+ 151.25p {vcc-0.125+0.0500}
+ 506.25p {vcc-0.125+0.0500}
+ 526.25p {vcc-0.125-0.0100}
+ 568.75p {vcc-0.125-0.0100}
+ 588.75p {vcc-0.125-0.0500}
+ 881.25p {vcc-0.125-0.0500}
+ 901.25p {vcc-0.125+0.0100}
+ 943.75p {vcc-0.125+0.0100}
+ 963.75p {vcc-0.125-0.0100}
+ 1006.25p {vcc-0.125-0.0100}
+ 1026.25p {vcc-0.125-0.0500}
+ 1256.25p {vcc-0.125-0.0500}
+ 1276.25p {vcc-0.125+0.0100}
+ 1318.75p {vcc-0.125+0.0100}
+ 1338.75p {vcc-0.125+0.0500}
+ 1381.25p {vcc-0.125+0.0500}
+ 1401.25p {vcc-0.125-0.0100}
+ 1443.75p {vcc-0.125-0.0100}
+ 1463.75p {vcc-0.125-0.0500}
+ 1631.25p {vcc-0.125-0.0500}
+ 1651.25p {vcc-0.125+0.0100}
+ 1693.75p {vcc-0.125+0.0100}
+ 1713.75p {vcc-0.125-0.0100}
+ 1756.25p {vcc-0.125-0.0100}
+ 1776.25p {vcc-0.125+0.0100}
+ 1818.75p {vcc-0.125+0.0100}
+ 1838.75p {vcc-0.125-0.0100}
+ 1881.25p {vcc-0.125-0.0100}
+ 1901.25p {vcc-0.125-0.0500}
+ 2006.25p {vcc-0.125-0.0500}
+ 2026.25p {vcc-0.125+0.0100}
+ 2068.75p {vcc-0.125+0.0100}
+ 2088.75p {vcc-0.125+0.0500}
+ 2256.25p {vcc-0.125+0.0500}
+ 2276.25p {vcc-0.125-0.0100}
+ 2318.75p {vcc-0.125-0.0100}
+ 2338.75p {vcc-0.125-0.0500}
+ 2381.25p {vcc-0.125-0.0500}
+ 2401.25p {vcc-0.125+0.0100}
+ 2443.75p {vcc-0.125+0.0100}
+ 2463.75p {vcc-0.125-0.0100}
+ 2506.25p {vcc-0.125-0.0100}
+ 2526.25p {vcc-0.125-0.0500}
+ 2631.25p {vcc-0.125-0.0500}
+ 2651.25p {vcc-0.125+0.0100}
+ 2693.75p {vcc-0.125+0.0100}
+ 2713.75p {vcc-0.125-0.0100}
+ 2756.25p {vcc-0.125-0.0100}
+ 2776.25p {vcc-0.125+0.0100}
+ 2818.75p {vcc-0.125+0.0100}
+ 2838.75p {vcc-0.125+0.0500}
+ 2881.25p {vcc-0.125+0.0500}
+ 2901.25p {vcc-0.125-0.0100}
+ 2943.75p {vcc-0.125-0.0100}
+ 2963.75p {vcc-0.125-0.0500}
+ 3006.25p {vcc-0.125-0.0500}
+ 3026.25p {vcc-0.125+0.0100}
+ 3068.75p {vcc-0.125+0.0100}
+ 3088.75p {vcc-0.125+0.0500}
+ 3193.75p {vcc-0.125+0.0500}
+ 3213.75p {vcc-0.125-0.0100}
+ 3256.25p {vcc-0.125-0.0100}
+ 3276.25p {vcc-0.125+0.0100}
+ 3318.75p {vcc-0.125+0.0100}
+ 3338.75p {vcc-0.125-0.0100}
+ 3381.25p {vcc-0.125-0.0100}
+ 3401.25p {vcc-0.125+0.0100}
+ 3443.75p {vcc-0.125+0.0100}
+ 3463.75p {vcc-0.125-0.0100}
+ 3506.25p {vcc-0.125-0.0100}
+ 3526.25p {vcc-0.125-0.0500}
+ 3568.75p {vcc-0.125-0.0500}
+ 3588.75p {vcc-0.125+0.0100}
+ 3631.25p {vcc-0.125+0.0100}
+ 3651.25p {vcc-0.125+0.0500}
+ 3881.25p {vcc-0.125+0.0500}
+ 3901.25p {vcc-0.125-0.0100}
+ 3943.75p {vcc-0.125-0.0100}
+ 3963.75p {vcc-0.125+0.0100}
+ 4006.25p {vcc-0.125+0.0100}
+ 4026.25p {vcc-0.125-0.0100}
+ 4068.75p {vcc-0.125-0.0100}
+ 4088.75p {vcc-0.125-0.0500}
+ 4256.25p {vcc-0.125-0.0500}
+ 4276.25p {vcc-0.125+0.0100}
+ 4318.75p {vcc-0.125+0.0100}
+ 4338.75p {vcc-0.125+0.0500}
+ 4443.75p {vcc-0.125+0.0500}
+ 4463.75p {vcc-0.125-0.0100}
+ 4506.25p {vcc-0.125-0.0100}
+ 4526.25p {vcc-0.125-0.0500}
+ 4631.25p {vcc-0.125-0.0500}
+ 4651.25p {vcc-0.125+0.0100}
+ 4693.75p {vcc-0.125+0.0100}
+ 4713.75p {vcc-0.125-0.0100}
+ 4756.25p {vcc-0.125-0.0100}
+ 4776.25p {vcc-0.125-0.0500}
+ 4818.75p {vcc-0.125-0.0500}
+ 4838.75p {vcc-0.125+0.0100}
+ 4881.25p {vcc-0.125+0.0100}
+ 4901.25p {vcc-0.125-0.0100}
+ 4943.75p {vcc-0.125-0.0100}
+ 4963.75p {vcc-0.125-0.0500}
+ 5006.25p {vcc-0.125-0.0500}
+ 5026.25p {vcc-0.125+0.0100}
+ 5068.75p {vcc-0.125+0.0100}
+ 5088.75p {vcc-0.125+0.0500}
+ 5131.25p {vcc-0.125+0.0500}
+ 5151.25p {vcc-0.125-0.0100}
+ 5193.75p {vcc-0.125-0.0100}
+ 5213.75p {vcc-0.125+0.0100}
+ 5256.25p {vcc-0.125+0.0100}
+ 5276.25p {vcc-0.125+0.0500}
+ 5318.75p {vcc-0.125+0.0500}
+ 5338.75p {vcc-0.125-0.0100}
+ 5381.25p {vcc-0.125-0.0100}
+ 5401.25p {vcc-0.125+0.0100}
+ 5443.75p {vcc-0.125+0.0100}
+ 5463.75p {vcc-0.125-0.0100}
+ 5506.25p {vcc-0.125-0.0100}
+ 5526.25p {vcc-0.125+0.0100}
+ 5568.75p {vcc-0.125+0.0100}
+ 5588.75p {vcc-0.125+0.0500}
+ 5631.25p {vcc-0.125+0.0500}
+ 5651.25p {vcc-0.125-0.0100}
+ 5693.75p {vcc-0.125-0.0100}
+ 5713.75p {vcc-0.125+0.0100}
+ 5756.25p {vcc-0.125+0.0100}
+ 5776.25p {vcc-0.125+0.0500}
+ 5943.75p {vcc-0.125+0.0500}
+ 5963.75p {vcc-0.125-0.0100}
+ 6006.25p {vcc-0.125-0.0100}
+ 6026.25p {vcc-0.125+0.0100}
+ 6068.75p {vcc-0.125+0.0100}
+ 6088.75p {vcc-0.125+0.0500}
+ 6131.25p {vcc-0.125+0.0500}
+ 6151.25p {vcc-0.125-0.0100}
+ 6193.75p {vcc-0.125-0.0100}
+ 6213.75p {vcc-0.125-0.0500}
+ 6318.75p {vcc-0.125-0.0500}
+ 6338.75p {vcc-0.125+0.0100}
+ 6381.25p {vcc-0.125+0.0100}
+ 6401.25p {vcc-0.125+0.0500}
+ 6443.75p {vcc-0.125+0.0500}
+ 6463.75p {vcc-0.125-0.0100}
+ 6506.25p {vcc-0.125-0.0100}
+ 6526.25p {vcc-0.125+0.0100}
+ 6568.75p {vcc-0.125+0.0100}
+ 6588.75p {vcc-0.125-0.0100}
+ 6631.25p {vcc-0.125-0.0100}
+ 6651.25p {vcc-0.125-0.0500}
+ 6693.75p {vcc-0.125-0.0500}
+ 6713.75p {vcc-0.125+0.0100}
+ 6756.25p {vcc-0.125+0.0100}
+ 6776.25p {vcc-0.125-0.0100}
+ 6818.75p {vcc-0.125-0.0100}
+ 6838.75p {vcc-0.125+0.0100}
+ 6881.25p {vcc-0.125+0.0100}
+ 6901.25p {vcc-0.125+0.0500}
+ 7006.25p {vcc-0.125+0.0500}
+ 7026.25p {vcc-0.125-0.0100}
+ 7068.75p {vcc-0.125-0.0100}
+ 7088.75p {vcc-0.125+0.0100}
+ 7131.25p {vcc-0.125+0.0100}
+ 7151.25p {vcc-0.125+0.0500}
+ 7256.25p {vcc-0.125+0.0500}
+ 7276.25p {vcc-0.125-0.0100}
+ 7318.75p {vcc-0.125-0.0100}
+ 7338.75p {vcc-0.125-0.0500}
+ 7381.25p {vcc-0.125-0.0500}
+ 7401.25p {vcc-0.125+0.0100}
+ 7443.75p {vcc-0.125+0.0100}
+ 7463.75p {vcc-0.125+0.0500}
+ 7506.25p {vcc-0.125+0.0500}
+ 7526.25p {vcc-0.125-0.0100}
+ 7568.75p {vcc-0.125-0.0100}
+ 7588.75p {vcc-0.125-0.0500}
+ 7631.25p {vcc-0.125-0.0500}
+ 7651.25p {vcc-0.125+0.0100}
+ 7693.75p {vcc-0.125+0.0100}
+ 7713.75p {vcc-0.125-0.0100}
+ 7756.25p {vcc-0.125-0.0100}
+ 7776.25p {vcc-0.125+0.0100}
+ 7818.75p {vcc-0.125+0.0100}
+ 7838.75p {vcc-0.125-0.0100}
+ 7881.25p {vcc-0.125-0.0100}
+ 7901.25p {vcc-0.125+0.0100}
+ 7943.75p {vcc-0.125+0.0100}
+ 7963.75p {vcc-0.125-0.0100}
+ 8006.25p {vcc-0.125-0.0100}
+ 8026.25p {vcc-0.125+0.0100}
+ 8068.75p {vcc-0.125+0.0100}
+ 8088.75p {vcc-0.125+0.0500}
+ 8443.75p {vcc-0.125+0.0500}
+ 8463.75p {vcc-0.125-0.0100}
+ 8506.25p {vcc-0.125-0.0100}
+ 8526.25p {vcc-0.125-0.0500}
+ 8818.75p {vcc-0.125-0.0500}
+ 8838.75p {vcc-0.125+0.0100}
+ 8881.25p {vcc-0.125+0.0100}
+ 8901.25p {vcc-0.125-0.0100}
+ 8943.75p {vcc-0.125-0.0100}
+ 8963.75p {vcc-0.125-0.0500}
+ 9193.75p {vcc-0.125-0.0500}
+ 9213.75p {vcc-0.125+0.0100}
+ 9256.25p {vcc-0.125+0.0100}
+ 9276.25p {vcc-0.125+0.0500}
+ 9318.75p {vcc-0.125+0.0500}
+ 9338.75p {vcc-0.125-0.0100}
+ 9381.25p {vcc-0.125-0.0100}
+ 9401.25p {vcc-0.125-0.0500}
+ 9568.75p {vcc-0.125-0.0500}
+ 9588.75p {vcc-0.125+0.0100}
+ 9631.25p {vcc-0.125+0.0100}
+ 9651.25p {vcc-0.125-0.0100}
+ 9693.75p {vcc-0.125-0.0100}
+ 9713.75p {vcc-0.125+0.0100}
+ 9756.25p {vcc-0.125+0.0100}
+ 9776.25p {vcc-0.125-0.0100}
+ 9818.75p {vcc-0.125-0.0100}
+ 9838.75p {vcc-0.125-0.0500}
+ 9943.75p {vcc-0.125-0.0500}
+ 9963.75p {vcc-0.125+0.0100}
+ 10006.25p {vcc-0.125+0.0100}
+ 10026.25p {vcc-0.125+0.0500}
+ )
Vinn sinn vss PWL(
+ 0.00p {vcc-0.125-0.0100}
+ 131.25p {vcc-0.125-0.0100}
+ 151.25p {vcc-0.125-0.0500}
+ 506.25p {vcc-0.125-0.0500}
+ 526.25p {vcc-0.125+0.0100}
+ 568.75p {vcc-0.125+0.0100}
+ 588.75p {vcc-0.125+0.0500}
+ 881.25p {vcc-0.125+0.0500}
+ 901.25p {vcc-0.125-0.0100}
+ 943.75p {vcc-0.125-0.0100}
+ 963.75p {vcc-0.125+0.0100}
+ 1006.25p {vcc-0.125+0.0100}
+ 1026.25p {vcc-0.125+0.0500}
+ 1256.25p {vcc-0.125+0.0500}
+ 1276.25p {vcc-0.125-0.0100}
+ 1318.75p {vcc-0.125-0.0100}
+ 1338.75p {vcc-0.125-0.0500}
+ 1381.25p {vcc-0.125-0.0500}
+ 1401.25p {vcc-0.125+0.0100}
+ 1443.75p {vcc-0.125+0.0100}
+ 1463.75p {vcc-0.125+0.0500}
+ 1631.25p {vcc-0.125+0.0500}
+ 1651.25p {vcc-0.125-0.0100}
+ 1693.75p {vcc-0.125-0.0100}
+ 1713.75p {vcc-0.125+0.0100}
+ 1756.25p {vcc-0.125+0.0100}
+ 1776.25p {vcc-0.125-0.0100}
+ 1818.75p {vcc-0.125-0.0100}
+ 1838.75p {vcc-0.125+0.0100}
+ 1881.25p {vcc-0.125+0.0100}
+ 1901.25p {vcc-0.125+0.0500}
+ 2006.25p {vcc-0.125+0.0500}
+ 2026.25p {vcc-0.125-0.0100}
+ 2068.75p {vcc-0.125-0.0100}
+ 2088.75p {vcc-0.125-0.0500}
+ 2256.25p {vcc-0.125-0.0500}
+ 2276.25p {vcc-0.125+0.0100}
+ 2318.75p {vcc-0.125+0.0100}
+ 2338.75p {vcc-0.125+0.0500}
+ 2381.25p {vcc-0.125+0.0500}
+ 2401.25p {vcc-0.125-0.0100}
+ 2443.75p {vcc-0.125-0.0100}
+ 2463.75p {vcc-0.125+0.0100}
+ 2506.25p {vcc-0.125+0.0100}
+ 2526.25p {vcc-0.125+0.0500}
+ 2631.25p {vcc-0.125+0.0500}
+ 2651.25p {vcc-0.125-0.0100}
+ 2693.75p {vcc-0.125-0.0100}
+ 2713.75p {vcc-0.125+0.0100}
+ 2756.25p {vcc-0.125+0.0100}
+ 2776.25p {vcc-0.125-0.0100}
+ 2818.75p {vcc-0.125-0.0100}
+ 2838.75p {vcc-0.125-0.0500}
+ 2881.25p {vcc-0.125-0.0500}
+ 2901.25p {vcc-0.125+0.0100}
+ 2943.75p {vcc-0.125+0.0100}
+ 2963.75p {vcc-0.125+0.0500}
+ 3006.25p {vcc-0.125+0.0500}
+ 3026.25p {vcc-0.125-0.0100}
+ 3068.75p {vcc-0.125-0.0100}
+ 3088.75p {vcc-0.125-0.0500}
+ 3193.75p {vcc-0.125-0.0500}
+ 3213.75p {vcc-0.125+0.0100}
+ 3256.25p {vcc-0.125+0.0100}
+ 3276.25p {vcc-0.125-0.0100}
+ 3318.75p {vcc-0.125-0.0100}
+ 3338.75p {vcc-0.125+0.0100}
+ 3381.25p {vcc-0.125+0.0100}
+ 3401.25p {vcc-0.125-0.0100}
+ 3443.75p {vcc-0.125-0.0100}
+ 3463.75p {vcc-0.125+0.0100}
+ 3506.25p {vcc-0.125+0.0100}
+ 3526.25p {vcc-0.125+0.0500}
+ 3568.75p {vcc-0.125+0.0500}
+ 3588.75p {vcc-0.125-0.0100}
+ 3631.25p {vcc-0.125-0.0100}
+ 3651.25p {vcc-0.125-0.0500}
+ 3881.25p {vcc-0.125-0.0500}
+ 3901.25p {vcc-0.125+0.0100}
+ 3943.75p {vcc-0.125+0.0100}
+ 3963.75p {vcc-0.125-0.0100}
+ 4006.25p {vcc-0.125-0.0100}
+ 4026.25p {vcc-0.125+0.0100}
+ 4068.75p {vcc-0.125+0.0100}
+ 4088.75p {vcc-0.125+0.0500}
+ 4256.25p {vcc-0.125+0.0500}
+ 4276.25p {vcc-0.125-0.0100}
+ 4318.75p {vcc-0.125-0.0100}
+ 4338.75p {vcc-0.125-0.0500}
+ 4443.75p {vcc-0.125-0.0500}
+ 4463.75p {vcc-0.125+0.0100}
+ 4506.25p {vcc-0.125+0.0100}
+ 4526.25p {vcc-0.125+0.0500}
+ 4631.25p {vcc-0.125+0.0500}
+ 4651.25p {vcc-0.125-0.0100}
+ 4693.75p {vcc-0.125-0.0100}
+ 4713.75p {vcc-0.125+0.0100}
+ 4756.25p {vcc-0.125+0.0100}
+ 4776.25p {vcc-0.125+0.0500}
+ 4818.75p {vcc-0.125+0.0500}
+ 4838.75p {vcc-0.125-0.0100}
+ 4881.25p {vcc-0.125-0.0100}
+ 4901.25p {vcc-0.125+0.0100}
+ 4943.75p {vcc-0.125+0.0100}
+ 4963.75p {vcc-0.125+0.0500}
+ 5006.25p {vcc-0.125+0.0500}
+ 5026.25p {vcc-0.125-0.0100}
+ 5068.75p {vcc-0.125-0.0100}
+ 5088.75p {vcc-0.125-0.0500}
+ 5131.25p {vcc-0.125-0.0500}
+ 5151.25p {vcc-0.125+0.0100}
+ 5193.75p {vcc-0.125+0.0100}
+ 5213.75p {vcc-0.125-0.0100}
+ 5256.25p {vcc-0.125-0.0100}
+ 5276.25p {vcc-0.125-0.0500}
+ 5318.75p {vcc-0.125-0.0500}
+ 5338.75p {vcc-0.125+0.0100}
+ 5381.25p {vcc-0.125+0.0100}
+ 5401.25p {vcc-0.125-0.0100}
+ 5443.75p {vcc-0.125-0.0100}
+ 5463.75p {vcc-0.125+0.0100}
+ 5506.25p {vcc-0.125+0.0100}
+ 5526.25p {vcc-0.125-0.0100}
+ 5568.75p {vcc-0.125-0.0100}
+ 5588.75p {vcc-0.125-0.0500}
+ 5631.25p {vcc-0.125-0.0500}
+ 5651.25p {vcc-0.125+0.0100}
+ 5693.75p {vcc-0.125+0.0100}
+ 5713.75p {vcc-0.125-0.0100}
+ 5756.25p {vcc-0.125-0.0100}
+ 5776.25p {vcc-0.125-0.0500}
+ 5943.75p {vcc-0.125-0.0500}
+ 5963.75p {vcc-0.125+0.0100}
+ 6006.25p {vcc-0.125+0.0100}
+ 6026.25p {vcc-0.125-0.0100}
+ 6068.75p {vcc-0.125-0.0100}
+ 6088.75p {vcc-0.125-0.0500}
+ 6131.25p {vcc-0.125-0.0500}
+ 6151.25p {vcc-0.125+0.0100}
+ 6193.75p {vcc-0.125+0.0100}
+ 6213.75p {vcc-0.125+0.0500}
+ 6318.75p {vcc-0.125+0.0500}
+ 6338.75p {vcc-0.125-0.0100}
+ 6381.25p {vcc-0.125-0.0100}
+ 6401.25p {vcc-0.125-0.0500}
+ 6443.75p {vcc-0.125-0.0500}
+ 6463.75p {vcc-0.125+0.0100}
+ 6506.25p {vcc-0.125+0.0100}
+ 6526.25p {vcc-0.125-0.0100}
+ 6568.75p {vcc-0.125-0.0100}
+ 6588.75p {vcc-0.125+0.0100}
+ 6631.25p {vcc-0.125+0.0100}
+ 6651.25p {vcc-0.125+0.0500}
+ 6693.75p {vcc-0.125+0.0500}
+ 6713.75p {vcc-0.125-0.0100}
+ 6756.25p {vcc-0.125-0.0100}
+ 6776.25p {vcc-0.125+0.0100}
+ 6818.75p {vcc-0.125+0.0100}
+ 6838.75p {vcc-0.125-0.0100}
+ 6881.25p {vcc-0.125-0.0100}
+ 6901.25p {vcc-0.125-0.0500}
+ 7006.25p {vcc-0.125-0.0500}
+ 7026.25p {vcc-0.125+0.0100}
+ 7068.75p {vcc-0.125+0.0100}
+ 7088.75p {vcc-0.125-0.0100}
+ 7131.25p {vcc-0.125-0.0100}
+ 7151.25p {vcc-0.125-0.0500}
+ 7256.25p {vcc-0.125-0.0500}
+ 7276.25p {vcc-0.125+0.0100}
+ 7318.75p {vcc-0.125+0.0100}
+ 7338.75p {vcc-0.125+0.0500}
+ 7381.25p {vcc-0.125+0.0500}
+ 7401.25p {vcc-0.125-0.0100}
+ 7443.75p {vcc-0.125-0.0100}
+ 7463.75p {vcc-0.125-0.0500}
+ 7506.25p {vcc-0.125-0.0500}
+ 7526.25p {vcc-0.125+0.0100}
+ 7568.75p {vcc-0.125+0.0100}
+ 7588.75p {vcc-0.125+0.0500}
+ 7631.25p {vcc-0.125+0.0500}
+ 7651.25p {vcc-0.125-0.0100}
+ 7693.75p {vcc-0.125-0.0100}
+ 7713.75p {vcc-0.125+0.0100}
+ 7756.25p {vcc-0.125+0.0100}
+ 7776.25p {vcc-0.125-0.0100}
+ 7818.75p {vcc-0.125-0.0100}
+ 7838.75p {vcc-0.125+0.0100}
+ 7881.25p {vcc-0.125+0.0100}
+ 7901.25p {vcc-0.125-0.0100}
+ 7943.75p {vcc-0.125-0.0100}
+ 7963.75p {vcc-0.125+0.0100}
+ 8006.25p {vcc-0.125+0.0100}
+ 8026.25p {vcc-0.125-0.0100}
+ 8068.75p {vcc-0.125-0.0100}
+ 8088.75p {vcc-0.125-0.0500}
+ 8443.75p {vcc-0.125-0.0500}
+ 8463.75p {vcc-0.125+0.0100}
+ 8506.25p {vcc-0.125+0.0100}
+ 8526.25p {vcc-0.125+0.0500}
+ 8818.75p {vcc-0.125+0.0500}
+ 8838.75p {vcc-0.125-0.0100}
+ 8881.25p {vcc-0.125-0.0100}
+ 8901.25p {vcc-0.125+0.0100}
+ 8943.75p {vcc-0.125+0.0100}
+ 8963.75p {vcc-0.125+0.0500}
+ 9193.75p {vcc-0.125+0.0500}
+ 9213.75p {vcc-0.125-0.0100}
+ 9256.25p {vcc-0.125-0.0100}
+ 9276.25p {vcc-0.125-0.0500}
+ 9318.75p {vcc-0.125-0.0500}
+ 9338.75p {vcc-0.125+0.0100}
+ 9381.25p {vcc-0.125+0.0100}
+ 9401.25p {vcc-0.125+0.0500}
+ 9568.75p {vcc-0.125+0.0500}
+ 9588.75p {vcc-0.125-0.0100}
+ 9631.25p {vcc-0.125-0.0100}
+ 9651.25p {vcc-0.125+0.0100}
+ 9693.75p {vcc-0.125+0.0100}
+ 9713.75p {vcc-0.125-0.0100}
+ 9756.25p {vcc-0.125-0.0100}
+ 9776.25p {vcc-0.125+0.0100}
+ 9818.75p {vcc-0.125+0.0100}
+ 9838.75p {vcc-0.125+0.0500}
+ 9943.75p {vcc-0.125+0.0500}
+ 9963.75p {vcc-0.125-0.0100}
+ 10006.25p {vcc-0.125-0.0100}
+ 10026.25p {vcc-0.125-0.0500}
+ )

Rinp sinp dinp 50
Rinn sinn dinn 50
Cwire_dinp dinp vss 20f
Cwire_dinn dinn vss 20f

* expected bits, plus or minus 1 V, for the checker only
Vbits bits vss PWL(
+ 0.00p +1.0000
+ 506.25p +1.0000
+ 526.25p -1.0000
+ 881.25p -1.0000
+ 901.25p +1.0000
+ 943.75p +1.0000
+ 963.75p -1.0000
+ 1256.25p -1.0000
+ 1276.25p +1.0000
+ 1381.25p +1.0000
+ 1401.25p -1.0000
+ 1631.25p -1.0000
+ 1651.25p +1.0000
+ 1693.75p +1.0000
+ 1713.75p -1.0000
+ 1756.25p -1.0000
+ 1776.25p +1.0000
+ 1818.75p +1.0000
+ 1838.75p -1.0000
+ 2006.25p -1.0000
+ 2026.25p +1.0000
+ 2256.25p +1.0000
+ 2276.25p -1.0000
+ 2381.25p -1.0000
+ 2401.25p +1.0000
+ 2443.75p +1.0000
+ 2463.75p -1.0000
+ 2631.25p -1.0000
+ 2651.25p +1.0000
+ 2693.75p +1.0000
+ 2713.75p -1.0000
+ 2756.25p -1.0000
+ 2776.25p +1.0000
+ 2881.25p +1.0000
+ 2901.25p -1.0000
+ 3006.25p -1.0000
+ 3026.25p +1.0000
+ 3193.75p +1.0000
+ 3213.75p -1.0000
+ 3256.25p -1.0000
+ 3276.25p +1.0000
+ 3318.75p +1.0000
+ 3338.75p -1.0000
+ 3381.25p -1.0000
+ 3401.25p +1.0000
+ 3443.75p +1.0000
+ 3463.75p -1.0000
+ 3568.75p -1.0000
+ 3588.75p +1.0000
+ 3881.25p +1.0000
+ 3901.25p -1.0000
+ 3943.75p -1.0000
+ 3963.75p +1.0000
+ 4006.25p +1.0000
+ 4026.25p -1.0000
+ 4256.25p -1.0000
+ 4276.25p +1.0000
+ 4443.75p +1.0000
+ 4463.75p -1.0000
+ 4631.25p -1.0000
+ 4651.25p +1.0000
+ 4693.75p +1.0000
+ 4713.75p -1.0000
+ 4818.75p -1.0000
+ 4838.75p +1.0000
+ 4881.25p +1.0000
+ 4901.25p -1.0000
+ 5006.25p -1.0000
+ 5026.25p +1.0000
+ 5131.25p +1.0000
+ 5151.25p -1.0000
+ 5193.75p -1.0000
+ 5213.75p +1.0000
+ 5318.75p +1.0000
+ 5338.75p -1.0000
+ 5381.25p -1.0000
+ 5401.25p +1.0000
+ 5443.75p +1.0000
+ 5463.75p -1.0000
+ 5506.25p -1.0000
+ 5526.25p +1.0000
+ 5631.25p +1.0000
+ 5651.25p -1.0000
+ 5693.75p -1.0000
+ 5713.75p +1.0000
+ 5943.75p +1.0000
+ 5963.75p -1.0000
+ 6006.25p -1.0000
+ 6026.25p +1.0000
+ 6131.25p +1.0000
+ 6151.25p -1.0000
+ 6318.75p -1.0000
+ 6338.75p +1.0000
+ 6443.75p +1.0000
+ 6463.75p -1.0000
+ 6506.25p -1.0000
+ 6526.25p +1.0000
+ 6568.75p +1.0000
+ 6588.75p -1.0000
+ 6693.75p -1.0000
+ 6713.75p +1.0000
+ 6756.25p +1.0000
+ 6776.25p -1.0000
+ 6818.75p -1.0000
+ 6838.75p +1.0000
+ 7006.25p +1.0000
+ 7026.25p -1.0000
+ 7068.75p -1.0000
+ 7088.75p +1.0000
+ 7256.25p +1.0000
+ 7276.25p -1.0000
+ 7381.25p -1.0000
+ 7401.25p +1.0000
+ 7506.25p +1.0000
+ 7526.25p -1.0000
+ 7631.25p -1.0000
+ 7651.25p +1.0000
+ 7693.75p +1.0000
+ 7713.75p -1.0000
+ 7756.25p -1.0000
+ 7776.25p +1.0000
+ 7818.75p +1.0000
+ 7838.75p -1.0000
+ 7881.25p -1.0000
+ 7901.25p +1.0000
+ 7943.75p +1.0000
+ 7963.75p -1.0000
+ 8006.25p -1.0000
+ 8026.25p +1.0000
+ 8443.75p +1.0000
+ 8463.75p -1.0000
+ 8818.75p -1.0000
+ 8838.75p +1.0000
+ 8881.25p +1.0000
+ 8901.25p -1.0000
+ 9193.75p -1.0000
+ 9213.75p +1.0000
+ 9318.75p +1.0000
+ 9338.75p -1.0000
+ 9568.75p -1.0000
+ 9588.75p +1.0000
+ 9631.25p +1.0000
+ 9651.25p -1.0000
+ 9693.75p -1.0000
+ 9713.75p +1.0000
+ 9756.25p +1.0000
+ 9776.25p -1.0000
+ 9943.75p -1.0000
+ 9963.75p +1.0000
+ )

Rbits bits vss 1k

* 8 GHz clock at clock level through 50 ohm, rising edges mid even bit
Vckp sckp vss PULSE({vcc-1.125} {vcc-0.875} 100p 20p 20p 42.5p 125p)
Vckn sckn vss PULSE({vcc-0.875} {vcc-1.125} 100p 20p 20p 42.5p 125p)
Rckp sckp ckp 50
Rckn sckn ckn 50
Cwire_ckp ckp vss 15f
Cwire_ckn ckn vss 15f

* h1 references, 40 mV around vcc - 0.125 V from a static source
Vref sref vss {vcc}
XRref_top sref h1p vss rppd w=1u l=1.77u
XRref_mid h1p h1n vss rppd w=1u l=0.5u
XRref_bot h1n vss vss rppd w=1u l=45.5u

* trims at code 16
Rtrim_high vdd thigh 1k
Rtrim_low vss tlow 1k

* even path on ck rising
Xdep dinp dinn h1p h1n ckp ckn qepp qepn tlow tlow tlow tlow thigh vbt vdd vcc vss cml_comp
Xdem dinp dinn h1n h1p ckp ckn qemp qemn tlow tlow tlow tlow thigh vbt vdd vcc vss cml_comp
Xmux_e qepp qepn qemp qemn lop lon yep yen vbt vcc vss cml_mux
Xlat_e yep yen ckp ckn lep len vbt vcc vss cml_latch

* odd path on ck falling
Xdop dinp dinn h1p h1n ckn ckp qopp qopn tlow tlow tlow tlow thigh vbt vdd vcc vss cml_comp
Xdom dinp dinn h1n h1p ckn ckp qomp qomn tlow tlow tlow tlow thigh vbt vdd vcc vss cml_comp
Xmux_o qopp qopn qomp qomn lep len yop yon vbt vcc vss cml_mux
Xlat_o yop yon ckn ckp lop lon vbt vcc vss cml_latch

* next stages: the odd retiming latch and a demux input latch
Xlat_r lop lon ckp ckn rop ron vbt vcc vss cml_latch
Xlat_d lep len ckn ckp dop don vbt vcc vss cml_latch

.control
set num_threads=1
tran 1p 10.2n
let ck = v(ckp) - v(ckn)
let ckb = v(ckn) - v(ckp)
let qep = v(qepp) - v(qepn)
let qem = v(qemp) - v(qemn)
let qop = v(qopp) - v(qopn)
let qom = v(qomp) - v(qomn)
let ye = v(yep) - v(yen)
let yo = v(yop) - v(yon)
let le = v(lep) - v(len)
let lo = v(lop) - v(lon)

* bit check, bits 8 to 157 read mid-hold of their path latch
* A latch output within 50 mV of zero counts as an error.
let errors = 0
let checked = 0
let n = 8
while n < 158
  let center = 78.75p + (n + 0.5) * 62.5p
  let probe = center + 100p
  set center = "$&center"
  set probe = "$&probe"
  let want = 0
  let got = 0
  meas tran want find v(bits) at=$center
  if n - 2 * floor(n / 2) = 0
    meas tran got find le at=$probe
  else
    meas tran got find lo at=$probe
  end
  if got * want lt 0.05
    let errors = errors + 1
  end
  let checked = checked + 1
  let n = n + 1
end
echo "dfe_bits = $&checked"
echo "dfe_errors = $&errors"

* delays on every edge that moves an output, worst case kept
* comparator clock to q, even comparators on ck rising, odd ones on ck falling
let cq = 0
let sel = 0
let dq = 0
let count_cq = 0
let count_sel = 0
let count_dq = 0
let k = 1
while k < 79
  let edge = 110p + k * 125p
  let start = edge - 20p
  set start = "$&start"
  let odd = edge + 62.5p - 20p
  set odd = "$&odd"
  let delay = 1
  meas tran delay trig ck val=0 rise=1 td=$start targ qep val=0 cross=1 td=$start
  if delay lt 40p
    let cq = (delay gt cq) ? delay : cq
    let count_cq = count_cq + 1
  end
  let delay = 1
  meas tran delay trig ck val=0 rise=1 td=$start targ qem val=0 cross=1 td=$start
  if delay lt 40p
    let cq = (delay gt cq) ? delay : cq
    let count_cq = count_cq + 1
  end
  let delay = 1
  meas tran delay trig ckb val=0 rise=1 td=$odd targ qop val=0 cross=1 td=$odd
  if delay lt 40p
    let cq = (delay gt cq) ? delay : cq
    let count_cq = count_cq + 1
  end
  let delay = 1
  meas tran delay trig ckb val=0 rise=1 td=$odd targ qom val=0 cross=1 td=$odd
  if delay lt 40p
    let cq = (delay gt cq) ? delay : cq
    let count_cq = count_cq + 1
  end

* select to out: each select moves while the other path latch is transparent
  let at = 0
  let delay = 1
  meas tran at when lo=0 cross=1 td=$odd
  meas tran delay trig lo val=0 cross=1 td=$odd targ ye val=0 cross=1 td=$odd
  if at lt edge + 125p
    if delay gt 0
      if delay lt 40p
        let sel = (delay gt sel) ? delay : sel
        let count_sel = count_sel + 1
      end
    end
  end
  let at = 0
  let delay = 1
  meas tran at when le=0 cross=1 td=$start
  meas tran delay trig le val=0 cross=1 td=$start targ yo val=0 cross=1 td=$start
  if at lt edge + 62.5p
    if delay gt 0
      if delay lt 40p
        let sel = (delay gt sel) ? delay : sel
        let count_sel = count_sel + 1
      end
    end
  end

* latch data to q while transparent
  let at = 0
  let delay = 1
  meas tran at when ye=0 cross=1 td=$start
  meas tran delay trig ye val=0 cross=1 td=$start targ le val=0 cross=1 td=$start
  if at lt edge + 50p
    if delay gt 0
      if delay lt 40p
        let dq = (delay gt dq) ? delay : dq
        let count_dq = count_dq + 1
      end
    end
  end
  let k = k + 1
end
* a delay with no edge behind it is left unprinted, so it fails as a missing figure
let cq = cq / 1p
let sel = sel / 1p
let dq = dq / 1p
let loop = cq + sel
if count_cq gt 0
  echo "comp_clk_to_q_ps = $&cq"
end
if count_sel gt 0
  echo "mux_select_to_out_ps = $&sel"
end
if count_cq * count_sel gt 0
  echo "dfe_feedback_ps = $&loop"
end
if count_dq gt 0
  echo "latch_d_to_q_ps = $&dq"
end
echo "comp_clk_to_q_edges = $&count_cq"
echo "mux_select_to_out_edges = $&count_sel"
echo "latch_d_to_q_edges = $&count_dq"
.endc

.end
