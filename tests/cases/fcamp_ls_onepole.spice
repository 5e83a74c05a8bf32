* one-pole amplifier, gain a0 with its pole at f1, whose input stage works only with vddl above 1 V
* and pd_lv under half of vddl; off, it keeps 1e-5 of its gain, so the gain never reaches 0 dB
.subckt fcamp_ls vdd vss vddl inp inn out ibias pd_lv
Rbias ibias vss 100k
Benable enable vss V = (1 + tanh(50 * (v(vddl, vss) - 1))) / 2
+ * (1 - tanh(50 * (v(pd_lv, vss) - v(vddl, vss) / 2))) / 2
B1 vss first I = 1m * max(v(enable, vss), 1e-5) * v(inp, inn)
R1 first vss {a0 / 1m}
C1 first vss {1m / (2 * 3.14159265358979 * f1 * a0)}
Bout out vss V = 2.5 + v(first, vss)
.ends
