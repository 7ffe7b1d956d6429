* bgr_amp, extracted by Magic
.subckt bgr_amp VDD VSS TA TB PB AOUT OTAS OTAA OTAD
X0 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X1 otab otab nb_[4] VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X2 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X3 OTAS PB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X4 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=47.56 ps=345.39999 w=2 l=20
X5 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=20.88 ps=157.92 w=2 l=20
X6 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X7 OTAS PB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X8 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X9 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=0 ps=0 w=12 l=10
X10 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X11 OTAD OTAD pd_[2] VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X12 no_[2] otab no_[1] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X13 po_[2] OTAD po_[1] VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X14 na_[4] OTAA na_[3] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X15 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X16 OTAA OTAA na_[4] VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X17 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X18 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=0 ps=0 w=12 l=10
X19 OTAS PB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X20 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
X21 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X22 pd_[1] OTAD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X23 no_[3] otab no_[2] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X24 na_[1] OTAA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X25 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X26 no_[1] otab VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X27 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X28 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
X29 nc_[2] OTAA nc_[1] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X30 nb_[1] otab VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X31 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X32 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
X33 nc_[1] OTAA VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X34 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=10
X35 nb_[4] otab nb_[3] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X36 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X37 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X38 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X39 nc_[3] OTAA nc_[2] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X40 OTAS PB VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=10
X41 no_[4] otab no_[3] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X42 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X43 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X44 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=10
X45 pd_[2] OTAD pd_[1] VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X46 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=0 ps=0 w=8 l=4
X47 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X48 na_[2] OTAA na_[1] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X49 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X50 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X51 po_[1] OTAD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X52 na_[3] OTAA na_[2] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X53 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=0 ps=0 w=12 l=10
X54 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X55 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X56 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X57 AOUT otab no_[4] VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X58 AOUT OTAD po_[2] VDD sky130_fd_pr__pfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X59 nc_[4] OTAA nc_[3] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X60 VSS VSS VSS VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X61 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=0 ps=0 w=12 l=10
X62 otab TB OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X63 OTAD OTAA nc_[4] VSS sky130_fd_pr__nfet_01v8 ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=4
X64 OTAA TA OTAS VDD sky130_fd_pr__pfet_01v8 ad=3.48 pd=24.58 as=3.48 ps=24.58 w=12 l=10
X65 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=0.58 pd=4.58 as=0 ps=0 w=2 l=20
X66 nb_[3] otab nb_[2] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
X67 nb_[2] otab nb_[1] VSS sky130_fd_pr__nfet_01v8 ad=0.58 pd=4.58 as=0.58 ps=4.58 w=2 l=20
Cw0 AOUT OTAA 2.21461e-15
Cw1 AOUT OTAD 2.6264e-15
Cw2 AOUT VDD 2.88755e-15
Cw3 AOUT VSS 4.08457e-15
Cw4 AOUT na_[4] 7.7479e-16
Cw5 AOUT nb_[4] 3.7474e-16
Cw6 AOUT nc_[4] 1.42946e-15
Cw7 AOUT no_[4] 2.2618e-16
Cw8 AOUT otab 1.09668e-15
Cw9 AOUT pd_[2] 6.431e-17
Cw10 AOUT po_[2] 2.319e-16
Cw11 OTAA OTAD 3.5794e-15
Cw12 OTAA OTAS 1.56534e-14
Cw13 OTAA TA 1.1409e-14
Cw14 OTAA TB 2.48087e-15
Cw15 OTAA VDD 3.2e-14
Cw16 OTAA VSS 7.44754e-14
Cw17 OTAA na_[1] 3.67727e-15
Cw18 OTAA na_[2] 1.41245e-15
Cw19 OTAA na_[3] 2.91235e-15
Cw20 OTAA na_[4] 1.69041e-15
Cw21 OTAA nb_[1] 8.1417e-16
Cw22 OTAA nb_[2] 5.4576e-16
Cw23 OTAA nb_[3] 1.2905e-16
Cw24 OTAA nb_[4] 1.39364e-15
Cw25 OTAA nc_[1] 5.8917e-16
Cw26 OTAA nc_[2] 4.94e-16
Cw27 OTAA nc_[3] 4.7952e-16
Cw28 OTAA nc_[4] 1.05642e-15
Cw29 OTAA no_[1] 7.0403e-16
Cw30 OTAA no_[2] 1.2333e-16
Cw31 OTAA no_[3] 1.2543e-16
Cw32 OTAA no_[4] 1.59346e-15
Cw33 OTAA otab 5.20759e-14
Cw34 OTAD PB 1.002e-17
Cw35 OTAD VDD 4.92463e-14
Cw36 OTAD VSS 8.28585e-15
Cw37 OTAD na_[4] 5.092e-17
Cw38 OTAD nb_[4] 4.271e-17
Cw39 OTAD nc_[4] 3.1754e-16
Cw40 OTAD no_[4] 7.536e-17
Cw41 OTAD otab 5.19455e-15
Cw42 OTAD pd_[1] 2.87363e-15
Cw43 OTAD pd_[2] 2.44179e-15
Cw44 OTAD po_[1] 1.52384e-15
Cw45 OTAD po_[2] 3.37686e-15
Cw46 OTAS PB 2.65042e-15
Cw47 OTAS TA 8.81704e-15
Cw48 OTAS TB 1.09296e-14
Cw49 OTAS VDD 3.1907e-14
Cw50 OTAS VSS 4.26305e-15
Cw51 OTAS otab 3.45525e-14
Cw52 PB VDD 2.11737e-14
Cw53 PB VSS 4.136e-16
Cw54 PB otab 4.2e-18
Cw55 TA TB 7.75168e-15
Cw56 TA VDD 4.91368e-14
Cw57 TA VSS 2.835e-15
Cw58 TA otab 6.9867e-16
Cw59 TB VDD 5.2362e-14
Cw60 TB VSS 4.08128e-15
Cw61 TB otab 8.72061e-15
Cw62 VDD VSS 9.5252e-13
Cw63 VDD otab 3.23569e-14
Cw64 VDD pd_[1] 3.98865e-15
Cw65 VDD pd_[2] 5.03851e-15
Cw66 VDD po_[1] 1.08345e-14
Cw67 VDD po_[2] 8.30491e-15
Cw68 VSS na_[1] 4.87017e-15
Cw69 VSS na_[2] 5.16288e-15
Cw70 VSS na_[3] 3.32086e-15
Cw71 VSS na_[4] 5.4134e-15
Cw72 VSS nb_[1] 3.42616e-15
Cw73 VSS nb_[2] 2.73191e-15
Cw74 VSS nb_[3] 2.90822e-15
Cw75 VSS nb_[4] 1.87858e-15
Cw76 VSS nc_[1] 3.26229e-15
Cw77 VSS nc_[2] 4.82226e-15
Cw78 VSS nc_[3] 2.70805e-15
Cw79 VSS nc_[4] 4.56619e-15
Cw80 VSS no_[1] 1.76474e-14
Cw81 VSS no_[2] 8.94541e-15
Cw82 VSS no_[3] 1.71206e-14
Cw83 VSS no_[4] 7.42531e-15
Cw84 VSS otab 1.0558e-13
Cw85 VSS pd_[1] 6.477e-17
Cw86 VSS pd_[2] 3.138e-17
Cw87 VSS po_[1] 8.244e-17
Cw88 VSS po_[2] 3.404e-17
Cw89 na_[1] na_[2] 1.02026e-14
Cw90 na_[1] nb_[1] 6.12584e-15
Cw91 na_[1] nb_[2] 1.3452e-16
Cw92 na_[1] nc_[1] 1.21525e-15
Cw93 na_[1] nc_[2] 4.6022e-16
Cw94 na_[1] no_[1] 1.3867e-16
Cw95 na_[1] no_[2] 1.3935e-16
Cw96 na_[1] otab 1.0922e-15
Cw97 na_[2] na_[3] 3.13561e-15
Cw98 na_[2] nb_[1] 5.43986e-15
Cw99 na_[2] nb_[2] 1.26135e-15
Cw100 na_[2] nb_[3] 6.304e-17
Cw101 na_[2] nc_[1] 7.833e-17
Cw102 na_[2] nc_[2] 1.7383e-15
Cw103 na_[2] nc_[3] 1.6645e-16
Cw104 na_[2] no_[1] 5.048e-17
Cw105 na_[2] no_[2] 1.2951e-16
Cw106 na_[2] no_[3] 1.035e-16
Cw107 na_[2] otab 1.7687e-16
Cw108 na_[3] na_[4] 9.70606e-15
Cw109 na_[3] nb_[2] 5.2711e-15
Cw110 na_[3] nb_[3] 2.9896e-16
Cw111 na_[3] nb_[4] 1.3473e-16
Cw112 na_[3] nc_[2] 3.783e-16
Cw113 na_[3] nc_[3] 1.21666e-15
Cw114 na_[3] nc_[4] 4.6032e-16
Cw115 na_[3] no_[2] 1.86e-18
Cw116 na_[3] no_[3] 1.1842e-16
Cw117 na_[3] no_[4] 1.7344e-16
Cw118 na_[3] otab 1.21416e-15
Cw119 na_[4] nb_[3] 4.94895e-15
Cw120 na_[4] nb_[4] 1.89225e-15
Cw121 na_[4] nc_[3] 7.833e-17
Cw122 na_[4] nc_[4] 1.77564e-15
Cw123 na_[4] no_[3] 5.048e-17
Cw124 na_[4] no_[4] 1.0172e-16
Cw125 na_[4] otab 2.0666e-16
Cw126 nb_[1] nb_[2] 5.56628e-15
Cw127 nb_[1] nc_[1] 9.50634e-15
Cw128 nb_[1] nc_[2] 7.342e-17
Cw129 nb_[1] no_[1] 2.14868e-15
Cw130 nb_[1] no_[2] 5.2844e-16
Cw131 nb_[1] otab 1.24975e-15
Cw132 nb_[2] nb_[3] 7.61666e-15
Cw133 nb_[2] nc_[1] 8.29059e-15
Cw134 nb_[2] nc_[2] 1.4631e-15
Cw135 nb_[2] nc_[3] 5.4146e-16
Cw136 nb_[2] no_[1] 4.977e-17
Cw137 nb_[2] no_[2] 1.2441e-15
Cw138 nb_[2] no_[3] 5.628e-17
Cw139 nb_[2] otab 6.9097e-16
Cw140 nb_[3] nb_[4] 5.07617e-15
Cw141 nb_[3] nc_[2] 5.26927e-15
Cw142 nb_[3] nc_[3] 2.48994e-15
Cw143 nb_[3] nc_[4] 6.898e-17
Cw144 nb_[3] no_[2] 1.15052e-15
Cw145 nb_[3] no_[3] 1.2045e-15
Cw146 nb_[3] no_[4] 6.4151e-16
Cw147 nb_[3] otab 8.7507e-16
Cw148 nb_[4] nc_[3] 7.79828e-15
Cw149 nb_[4] nc_[4] 2.66694e-15
Cw150 nb_[4] no_[3] 4.975e-17
Cw151 nb_[4] no_[4] 1.36438e-15
Cw152 nb_[4] otab 1.14529e-15
Cw153 nc_[1] nc_[2] 7.8846e-15
Cw154 nc_[1] no_[1] 8.34506e-15
Cw155 nc_[1] no_[2] 1.3516e-16
Cw156 nc_[1] otab 1.542e-16
Cw157 nc_[2] nc_[3] 5.33898e-15
Cw158 nc_[2] no_[1] 3.13193e-15
Cw159 nc_[2] no_[2] 1.3093e-15
Cw160 nc_[2] no_[3] 6.549e-17
Cw161 nc_[2] otab 9.154e-17
Cw162 nc_[3] nc_[4] 7.39092e-15
Cw163 nc_[3] no_[2] 7.57888e-15
Cw164 nc_[3] no_[3] 2.5343e-16
Cw165 nc_[3] no_[4] 1.4462e-16
Cw166 nc_[3] otab 1.0245e-16
Cw167 nc_[4] no_[3] 2.641e-15
Cw168 nc_[4] no_[4] 3.14299e-15
Cw169 nc_[4] otab 1.8944e-16
Cw170 no_[1] no_[2] 3.27321e-15
Cw171 no_[1] otab 8.3291e-16
Cw172 no_[2] no_[3] 9.94987e-15
Cw173 no_[2] otab 1.81438e-15
Cw174 no_[3] no_[4] 2.89614e-15
Cw175 no_[3] otab 6.214e-16
Cw176 no_[4] otab 2.65206e-15
Cw177 pd_[1] pd_[2] 4.96794e-15
Cw178 pd_[1] po_[1] 6.09863e-15
Cw179 pd_[1] po_[2] 4.6411e-16
Cw180 pd_[2] po_[1] 2.58185e-15
Cw181 pd_[2] po_[2] 2.7308e-15
Cw182 po_[1] po_[2] 2.65828e-15
.ends bgr_amp
