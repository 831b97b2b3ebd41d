# CCS playback at tt

Written by `python -m snapccs.bench.summary --spec build/signoff/hd_plain/spec build/signoff/hd_extracted/spec --out reports/playback.md --plots reports/playback` from the bench rows of `make signoff` at commit a83fe0471c20.

Each written CCS driver is played back in ngspice as a table2d current source I(t, V_out) into the lumped loads of its group's unseen sample, against the transistors at the same slew, load and side state. Delay and slew are in units of the bound (5 % or 2 ps), and the charge is the delivered charge against C_load * Vdd. Each figure is the worst over the group's nine points.

## hd_plain

| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_2 | A1->Y | - | rise | 0.278 | 0.250 | 0.0114 | 0.0062 | 0 |
| a21oi_2 | A1->Y | - | fall | 0.158 | 0.206 | 0.0095 | 0.0052 | 0 |
| a21oi_2 | A2->Y | - | rise | 0.159 | 0.235 | 0.0202 | 0.0110 | 0 |
| a21oi_2 | A2->Y | - | fall | 0.153 | 0.221 | 0.0105 | 0.0057 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | rise | 0.220 | 0.349 | 0.0115 | 0.0063 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | fall | 0.339 | 0.233 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | rise | 0.242 | 0.359 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | fall | 0.650 | 0.201 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | rise | 0.188 | 0.273 | 0.0117 | 0.0064 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | fall | 0.476 | 0.240 | 0.0111 | 0.0060 | 0 |
| buf_2 | A->X | - | rise | 0.240 | 0.187 | 0.0009 | 0.0003 | 0 |
| buf_2 | A->X | - | fall | 0.222 | 0.316 | 0.0008 | 0.0002 | 0 |
| clkbuf_1 | A->X | - | rise | 0.213 | 0.232 | 0.0007 | 0.0005 | 0 |
| clkbuf_1 | A->X | - | fall | 0.159 | 0.193 | 0.0005 | 0.0004 | 0 |
| clkbuf_8 | A->X | - | rise | 0.255 | 0.117 | 0.0010 | 0.0001 | 0 |
| clkbuf_8 | A->X | - | fall | 0.249 | 0.302 | 0.0007 | 0.0001 | 0 |
| clkinv_4 | A->Y | - | rise | 0.267 | 0.410 | 0.0277 | 0.0027 | 0 |
| clkinv_4 | A->Y | - | fall | 0.566 | 0.389 | 0.0340 | 0.0033 | 0 |
| mux2_1 | A0->X | !A1&!S | rise | 0.153 | 0.206 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | !A1&!S | fall | 0.294 | 0.149 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A0->X | A1&!S | rise | 0.181 | 0.185 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | A1&!S | fall | 0.253 | 0.132 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | !A0&S | rise | 0.153 | 0.207 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | !A0&S | fall | 0.294 | 0.141 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | A0&S | rise | 0.183 | 0.184 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | A0&S | fall | 0.253 | 0.128 | 0.0006 | 0.0003 | 0 |
| mux2_1 | S->X | - | rise | 0.221 | 0.279 | 0.0007 | 0.0004 | 0 |
| mux2_1 | S->X | - | fall | 0.249 | 0.333 | 0.0006 | 0.0003 | 0 |
| nand2_1 | A->Y | - | rise | 0.285 | 0.288 | 0.0151 | 0.0064 | 0 |
| nand2_1 | A->Y | - | fall | 0.207 | 0.338 | 0.0150 | 0.0064 | 0 |
| nand2_1 | B->Y | - | rise | 0.193 | 0.317 | 0.0132 | 0.0056 | 0 |
| nand2_1 | B->Y | - | fall | 0.329 | 0.278 | 0.0149 | 0.0063 | 0 |

Delay error over 306 points: mean +1.86 ps, from -5.82 to +17.35 ps.

![delay error of hd_plain](playback/delay_error_hd_plain.png)

## hd_extracted

| cell | arc | group | edge | delay | slew | charge fC | charge % | model misses |
| --- | --- | --- | --- | --- | --- | --- | --- | --- |
| a21oi_2 | A1->Y | - | rise | 0.209 | 0.364 | 0.0111 | 0.0061 | 0 |
| a21oi_2 | A1->Y | - | fall | 0.157 | 0.203 | 0.0193 | 0.0105 | 0 |
| a21oi_2 | A2->Y | - | rise | 0.167 | 0.261 | 0.0250 | 0.0136 | 0 |
| a21oi_2 | A2->Y | - | fall | 0.149 | 0.179 | 0.0264 | 0.0144 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | rise | 0.219 | 0.339 | 0.0111 | 0.0061 | 0 |
| a21oi_2 | B1->Y | !A1&!A2 | fall | 0.257 | 0.206 | 0.0113 | 0.0069 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | rise | 0.266 | 0.308 | 0.0110 | 0.0060 | 0 |
| a21oi_2 | B1->Y | !A1&A2 | fall | 0.230 | 0.231 | 0.0113 | 0.0062 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | rise | 0.170 | 0.331 | 0.0130 | 0.0071 | 0 |
| a21oi_2 | B1->Y | A1&!A2 | fall | 0.472 | 0.195 | 0.0110 | 0.0060 | 0 |
| buf_2 | A->X | - | rise | 0.189 | 0.195 | 0.0009 | 0.0003 | 0 |
| buf_2 | A->X | - | fall | 0.258 | 0.133 | 0.0009 | 0.0003 | 0 |
| clkbuf_1 | A->X | - | rise | 0.160 | 0.215 | 0.0007 | 0.0005 | 0 |
| clkbuf_1 | A->X | - | fall | 0.162 | 0.166 | 0.0006 | 0.0004 | 0 |
| clkbuf_8 | A->X | - | rise | 0.152 | 0.195 | 0.0300 | 0.0025 | 0 |
| clkbuf_8 | A->X | - | fall | 0.134 | 0.243 | 0.0380 | 0.0032 | 0 |
| clkinv_4 | A->Y | - | rise | 0.266 | 0.377 | 0.0300 | 0.0029 | 0 |
| clkinv_4 | A->Y | - | fall | 0.288 | 0.332 | 0.0339 | 0.0033 | 0 |
| mux2_1 | A0->X | !A1&!S | rise | 0.177 | 0.178 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | !A1&!S | fall | 0.249 | 0.206 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A0->X | A1&!S | rise | 0.181 | 0.211 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A0->X | A1&!S | fall | 0.245 | 0.159 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | !A0&S | rise | 0.175 | 0.217 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | !A0&S | fall | 0.245 | 0.209 | 0.0006 | 0.0003 | 0 |
| mux2_1 | A1->X | A0&S | rise | 0.178 | 0.210 | 0.0007 | 0.0004 | 0 |
| mux2_1 | A1->X | A0&S | fall | 0.244 | 0.159 | 0.0006 | 0.0003 | 0 |
| mux2_1 | S->X | - | rise | 0.169 | 0.179 | 0.0007 | 0.0004 | 0 |
| mux2_1 | S->X | - | fall | 0.248 | 0.310 | 0.0006 | 0.0003 | 0 |
| nand2_1 | A->Y | - | rise | 0.257 | 0.285 | 0.0148 | 0.0063 | 0 |
| nand2_1 | A->Y | - | fall | 0.306 | 0.332 | 0.0149 | 0.0063 | 0 |
| nand2_1 | B->Y | - | rise | 0.189 | 0.309 | 0.0131 | 0.0056 | 0 |
| nand2_1 | B->Y | - | fall | 0.191 | 0.686 | 0.0149 | 0.0063 | 0 |

Delay error over 306 points: mean +1.79 ps, from -3.77 to +18.31 ps.

![delay error of hd_extracted](playback/delay_error_hd_extracted.png)
