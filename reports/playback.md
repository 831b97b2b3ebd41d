# CCS playback at tt

Written by `python -m snapccs.bench.summary --spec build/signoff/hd_plain/spec build/signoff/hd_extracted/spec --out reports/playback.md --plots reports/playback` from the bench rows of `make signoff` at commit 06fce80bd17a.

Each written CCS driver is played back in ngspice as a table2d current source I(t, V_out) into the lumped loads of its group's unseen sample, against the transistors at the same slew, load and side state. Delay and slew are in units of the bound (5 % or 2 ps), and the charge is the delivered charge against C_load * Vdd. Each figure is the worst over the group's nine points.

## hd_plain

| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_2 | A1->Y | - | rise | 0.279 | 0.250 | 0.0114 | 0.0063 | 0 |
| a21oi_2 | A1->Y | - | fall | 0.158 | 0.206 | 0.0096 | 0.0053 | 0 |
| a21oi_2 | A2->Y | - | rise | 0.159 | 0.232 | 0.0202 | 0.0110 | 0 |
| a21oi_2 | A2->Y | - | fall | 0.153 | 0.224 | 0.0085 | 0.0047 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | rise | 0.220 | 0.349 | 0.0115 | 0.0063 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | fall | 0.362 | 0.233 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | rise | 0.242 | 0.359 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | fall | 0.640 | 0.201 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | rise | 0.170 | 0.273 | 0.0117 | 0.0064 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | fall | 0.401 | 0.240 | 0.0110 | 0.0060 | 0 |
| buf_2 | A->X | - | rise | 0.240 | 0.188 | 0.0009 | 0.0003 | 0 |
| buf_2 | A->X | - | fall | 0.222 | 0.316 | 0.0008 | 0.0003 | 0 |
| clkbuf_1 | A->X | - | rise | 0.213 | 0.232 | 0.0007 | 0.0005 | 0 |
| clkbuf_1 | A->X | - | fall | 0.158 | 0.194 | 0.0005 | 0.0004 | 0 |
| clkbuf_8 | A->X | - | rise | 0.255 | 0.117 | 0.0010 | 0.0001 | 0 |
| clkbuf_8 | A->X | - | fall | 0.249 | 0.302 | 0.0007 | 0.0001 | 0 |
| clkinv_4 | A->Y | - | rise | 0.267 | 0.410 | 0.0272 | 0.0026 | 0 |
| clkinv_4 | A->Y | - | fall | 0.572 | 0.389 | 0.0340 | 0.0033 | 0 |
| mux2_1 | A0->X | !A1&!S | rise | 0.153 | 0.201 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | !A1&!S | fall | 0.294 | 0.150 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A0->X | A1&!S | rise | 0.181 | 0.185 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | A1&!S | fall | 0.254 | 0.132 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | !A0&S | rise | 0.153 | 0.201 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | !A0&S | fall | 0.294 | 0.141 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | A0&S | rise | 0.183 | 0.184 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | A0&S | fall | 0.253 | 0.128 | 0.0006 | 0.0003 | 0 |
| mux2_1 | S->X | - | rise | 0.221 | 0.279 | 0.0008 | 0.0004 | 0 |
| mux2_1 | S->X | - | fall | 0.249 | 0.333 | 0.0006 | 0.0003 | 0 |
| nand2_1 | A->Y | - | rise | 0.285 | 0.288 | 0.0149 | 0.0063 | 0 |
| nand2_1 | A->Y | - | fall | 0.207 | 0.338 | 0.0151 | 0.0064 | 0 |
| nand2_1 | B->Y | - | rise | 0.193 | 0.317 | 0.0139 | 0.0059 | 0 |
| nand2_1 | B->Y | - | fall | 0.325 | 0.278 | 0.0149 | 0.0063 | 0 |

Delay error over 306 points: mean +1.86 ps, from -5.81 to +17.34 ps.

![delay error of hd_plain](playback/delay_error_hd_plain.png)

## hd_extracted

| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_2 | A1->Y | - | rise | 0.211 | 0.368 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | A1->Y | - | fall | 0.158 | 0.204 | 0.0189 | 0.0103 | 0 |
| a21oi_2 | A2->Y | - | rise | 0.167 | 0.298 | 0.0246 | 0.0134 | 0 |
| a21oi_2 | A2->Y | - | fall | 0.149 | 0.176 | 0.0134 | 0.0073 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | rise | 0.219 | 0.339 | 0.0111 | 0.0061 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | fall | 0.252 | 0.206 | 0.0112 | 0.0069 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | rise | 0.266 | 0.308 | 0.0110 | 0.0060 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | fall | 0.232 | 0.231 | 0.0112 | 0.0061 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | rise | 0.170 | 0.369 | 0.0091 | 0.0050 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | fall | 0.479 | 0.195 | 0.0110 | 0.0060 | 0 |
| buf_2 | A->X | - | rise | 0.189 | 0.195 | 0.0009 | 0.0003 | 0 |
| buf_2 | A->X | - | fall | 0.258 | 0.133 | 0.0009 | 0.0003 | 0 |
| clkbuf_1 | A->X | - | rise | 0.160 | 0.215 | 0.0007 | 0.0005 | 0 |
| clkbuf_1 | A->X | - | fall | 0.162 | 0.166 | 0.0006 | 0.0004 | 0 |
| clkbuf_8 | A->X | - | rise | 0.152 | 0.195 | 0.0305 | 0.0025 | 0 |
| clkbuf_8 | A->X | - | fall | 0.134 | 0.243 | 0.0380 | 0.0032 | 0 |
| clkinv_4 | A->Y | - | rise | 0.266 | 0.377 | 0.0274 | 0.0026 | 0 |
| clkinv_4 | A->Y | - | fall | 0.288 | 0.332 | 0.0339 | 0.0033 | 0 |
| mux2_1 | A0->X | !A1&!S | rise | 0.177 | 0.178 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | !A1&!S | fall | 0.249 | 0.206 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A0->X | A1&!S | rise | 0.181 | 0.211 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | A1&!S | fall | 0.245 | 0.160 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | !A0&S | rise | 0.175 | 0.217 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | !A0&S | fall | 0.246 | 0.209 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | A0&S | rise | 0.178 | 0.210 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | A0&S | fall | 0.244 | 0.159 | 0.0006 | 0.0003 | 0 |
| mux2_1 | S->X | - | rise | 0.169 | 0.179 | 0.0007 | 0.0004 | 0 |
| mux2_1 | S->X | - | fall | 0.248 | 0.310 | 0.0006 | 0.0003 | 0 |
| nand2_1 | A->Y | - | rise | 0.257 | 0.285 | 0.0148 | 0.0063 | 0 |
| nand2_1 | A->Y | - | fall | 0.299 | 0.332 | 0.0149 | 0.0063 | 0 |
| nand2_1 | B->Y | - | rise | 0.189 | 0.309 | 0.0127 | 0.0054 | 0 |
| nand2_1 | B->Y | - | fall | 0.187 | 0.685 | 0.0167 | 0.0071 | 0 |

Delay error over 306 points: mean +1.79 ps, from -3.87 to +18.32 ps.

![delay error of hd_extracted](playback/delay_error_hd_extracted.png)
