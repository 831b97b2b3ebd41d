# CCS playback at tt

Written by `python -m snapccs.bench.summary --spec build/signoff/hd_plain/spec build/signoff/hd_extracted/spec --out reports/playback.md --plots reports/playback` from the bench rows of `make signoff` at commit 3c39c9141ec4.

Each written CCS driver is played back in ngspice as a table2d current source I(t, V_out) into the lumped loads of its group's unseen sample, against the transistors at the same slew, load and side state. Delay and slew are in units of the bound (5 % or 2 ps), and the charge is the delivered charge against C_load * Vdd. Each figure is the worst over the group's nine points.

## hd_plain

| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_2 | A1->Y | - | rise | 0.235 | 0.225 | 0.0118 | 0.0065 | 0 |
| a21oi_2 | A1->Y | - | fall | 0.167 | 0.204 | 0.0090 | 0.0049 | 0 |
| a21oi_2 | A2->Y | - | rise | 0.140 | 0.200 | 0.0129 | 0.0070 | 0 |
| a21oi_2 | A2->Y | - | fall | 0.202 | 0.230 | 0.0118 | 0.0315 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | rise | 0.261 | 0.243 | 0.0117 | 0.0064 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | fall | 0.328 | 0.214 | 0.0118 | 0.0064 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | rise | 0.285 | 0.292 | 0.0115 | 0.0063 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | fall | 0.651 | 0.163 | 0.0118 | 0.0064 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | rise | 0.178 | 0.240 | 0.0102 | 0.0056 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | fall | 0.556 | 0.266 | 0.0120 | 0.0066 | 0 |
| buf_2 | A->X | - | rise | 0.227 | 0.191 | 0.0009 | 0.0003 | 0 |
| buf_2 | A->X | - | fall | 0.226 | 0.310 | 0.0009 | 0.0003 | 0 |
| clkbuf_1 | A->X | - | rise | 0.228 | 0.227 | 0.0007 | 0.0005 | 0 |
| clkbuf_1 | A->X | - | fall | 0.152 | 0.184 | 0.0006 | 0.0004 | 0 |
| clkbuf_8 | A->X | - | rise | 0.270 | 0.255 | 0.0011 | 0.0001 | 0 |
| clkbuf_8 | A->X | - | fall | 0.246 | 0.283 | 0.0008 | 0.0001 | 0 |
| clkinv_4 | A->Y | - | rise | 0.239 | 0.399 | 0.0292 | 0.0028 | 0 |
| clkinv_4 | A->Y | - | fall | 0.753 | 0.257 | 0.0358 | 0.0034 | 0 |
| mux2_1 | A0->X | !A1&!S | rise | 0.168 | 0.209 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | !A1&!S | fall | 0.281 | 0.157 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A0->X | A1&!S | rise | 0.199 | 0.188 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | A1&!S | fall | 0.241 | 0.137 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | !A0&S | rise | 0.168 | 0.210 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | !A0&S | fall | 0.281 | 0.157 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | A0&S | rise | 0.199 | 0.189 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | A0&S | fall | 0.241 | 0.139 | 0.0006 | 0.0003 | 0 |
| mux2_1 | S->X | - | rise | 0.198 | 0.206 | 0.0008 | 0.0004 | 0 |
| mux2_1 | S->X | - | fall | 0.234 | 0.346 | 0.0006 | 0.0003 | 0 |
| nand2_1 | A->Y | - | rise | 0.241 | 0.292 | 0.0154 | 0.0065 | 0 |
| nand2_1 | A->Y | - | fall | 0.405 | 0.232 | 0.0154 | 0.0065 | 0 |
| nand2_1 | B->Y | - | rise | 0.172 | 0.295 | 0.0117 | 0.0050 | 0 |
| nand2_1 | B->Y | - | fall | 0.371 | 0.233 | 0.0153 | 0.0065 | 0 |

Delay error over 306 points: mean +1.78 ps, from -5.34 to +12.73 ps.

![delay error of hd_plain](playback/delay_error_hd_plain.png)

## hd_extracted

| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_2 | A1->Y | - | rise | 0.238 | 0.246 | 0.0119 | 0.0065 | 0 |
| a21oi_2 | A1->Y | - | fall | 0.171 | 0.190 | 0.0286 | 0.0156 | 0 |
| a21oi_2 | A2->Y | - | rise | 0.130 | 0.211 | 0.0197 | 0.0108 | 0 |
| a21oi_2 | A2->Y | - | fall | 0.155 | 0.226 | 0.0129 | 0.0071 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | rise | 0.238 | 0.251 | 0.0114 | 0.0062 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | fall | 0.381 | 0.210 | 0.0116 | 0.0063 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | rise | 0.247 | 0.275 | 0.0112 | 0.0061 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | fall | 0.351 | 0.211 | 0.0116 | 0.0063 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | rise | 0.163 | 0.267 | 0.0127 | 0.0069 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | fall | 0.578 | 0.215 | 0.0118 | 0.0065 | 0 |
| buf_2 | A->X | - | rise | 0.187 | 0.178 | 0.0009 | 0.0003 | 0 |
| buf_2 | A->X | - | fall | 0.255 | 0.123 | 0.0009 | 0.0003 | 0 |
| clkbuf_1 | A->X | - | rise | 0.173 | 0.214 | 0.0007 | 0.0005 | 0 |
| clkbuf_1 | A->X | - | fall | 0.164 | 0.160 | 0.0006 | 0.0004 | 0 |
| clkbuf_8 | A->X | - | rise | 0.175 | 0.191 | 0.0311 | 0.0026 | 0 |
| clkbuf_8 | A->X | - | fall | 0.144 | 0.229 | 0.0399 | 0.0033 | 0 |
| clkinv_4 | A->Y | - | rise | 0.185 | 0.322 | 0.0291 | 0.0028 | 0 |
| clkinv_4 | A->Y | - | fall | 0.452 | 0.343 | 0.0356 | 0.0034 | 0 |
| mux2_1 | A0->X | !A1&!S | rise | 0.189 | 0.176 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | !A1&!S | fall | 0.239 | 0.204 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A0->X | A1&!S | rise | 0.188 | 0.204 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | A1&!S | fall | 0.235 | 0.154 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | !A0&S | rise | 0.191 | 0.198 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | !A0&S | fall | 0.234 | 0.204 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | A0&S | rise | 0.188 | 0.202 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | A0&S | fall | 0.234 | 0.153 | 0.0006 | 0.0003 | 0 |
| mux2_1 | S->X | - | rise | 0.183 | 0.180 | 0.0007 | 0.0004 | 0 |
| mux2_1 | S->X | - | fall | 0.227 | 0.319 | 0.0006 | 0.0003 | 0 |
| nand2_1 | A->Y | - | rise | 0.165 | 0.289 | 0.0155 | 0.0066 | 0 |
| nand2_1 | A->Y | - | fall | 0.376 | 0.232 | 0.0152 | 0.0064 | 0 |
| nand2_1 | B->Y | - | rise | 0.174 | 0.303 | 0.0103 | 0.0044 | 0 |
| nand2_1 | B->Y | - | fall | 0.144 | 0.233 | 0.0151 | 0.0064 | 0 |

Delay error over 306 points: mean +1.69 ps, from -3.21 to +13.90 ps.

![delay error of hd_extracted](playback/delay_error_hd_extracted.png)
