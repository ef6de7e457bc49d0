* mirror_tree in the form of an extraction with resistance: renumbered devices, nets in pieces
* NET__*, parasitic R and C, and every other active device with drain and source swapped
.subckt mirror_tree VDD G P A B T C
X0 VDD__label0xt0 VDD__label0xt1 VDD__label0xt2 VDD__label0xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X1 MC1_1__label1xt0 G__label1xt1 VDD__label1xt2 VDD__label1xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X2 MC1_1__label2xt0 G__label2xt1 MC1_2__label2xt2 VDD__label2xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X3 C__label3xt0 G__label3xt1 MC1_2__label3xt2 VDD__label3xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X4 VDD__label4xt0 G__label4xt1 MA1_1__label4xt2 VDD__label4xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X5 MA1_2__label5xt0 G__label5xt1 MA1_1__label5xt2 VDD__label5xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X6 MA1_2__label6xt0 G__label6xt1 A__label6xt2 VDD__label6xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X7 MP1_1__label7xt0 G__label7xt1 VDD__label7xt2 VDD__label7xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X8 MP1_1__label8xt0 G__label8xt1 MP1_2__label8xt2 VDD__label8xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X9 P__label9xt0 G__label9xt1 MP1_2__label9xt2 VDD__label9xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X10 VDD__label10xt0 G__label10xt1 MB1_1__label10xt2 VDD__label10xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X11 MB1_2__label11xt0 G__label11xt1 MB1_1__label11xt2 VDD__label11xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X12 MB1_2__label12xt0 G__label12xt1 B__label12xt2 VDD__label12xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X13 MT1_1__label13xt0 G__label13xt1 VDD__label13xt2 VDD__label13xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X14 MT1_1__label14xt0 G__label14xt1 MT1_2__label14xt2 VDD__label14xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X15 T__label15xt0 G__label15xt1 MT1_2__label15xt2 VDD__label15xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X16 VDD__label16xt0 G__label16xt1 MC2_1__label16xt2 VDD__label16xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X17 MC2_2__label17xt0 G__label17xt1 MC2_1__label17xt2 VDD__label17xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X18 MC2_2__label18xt0 G__label18xt1 C__label18xt2 VDD__label18xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X19 MC3_1__label19xt0 G__label19xt1 VDD__label19xt2 VDD__label19xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X20 MC3_1__label20xt0 G__label20xt1 MC3_2__label20xt2 VDD__label20xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X21 C__label21xt0 G__label21xt1 MC3_2__label21xt2 VDD__label21xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X22 VDD__label22xt0 G__label22xt1 MT2_1__label22xt2 VDD__label22xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X23 MT2_2__label23xt0 G__label23xt1 MT2_1__label23xt2 VDD__label23xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X24 MT2_2__label24xt0 G__label24xt1 T__label24xt2 VDD__label24xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X25 MB2_1__label25xt0 G__label25xt1 VDD__label25xt2 VDD__label25xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X26 MB2_1__label26xt0 G__label26xt1 MB2_2__label26xt2 VDD__label26xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X27 B__label27xt0 G__label27xt1 MB2_2__label27xt2 VDD__label27xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X28 VDD__label28xt0 G__label28xt1 MP2_1__label28xt2 VDD__label28xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X29 MP2_2__label29xt0 G__label29xt1 MP2_1__label29xt2 VDD__label29xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X30 MP2_2__label30xt0 G__label30xt1 P__label30xt2 VDD__label30xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X31 MA2_1__label31xt0 G__label31xt1 VDD__label31xt2 VDD__label31xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X32 MA2_1__label32xt0 G__label32xt1 MA2_2__label32xt2 VDD__label32xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X33 A__label33xt0 G__label33xt1 MA2_2__label33xt2 VDD__label33xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X34 VDD__label34xt0 G__label34xt1 MC4_1__label34xt2 VDD__label34xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X35 MC4_2__label35xt0 G__label35xt1 MC4_1__label35xt2 VDD__label35xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X36 MC4_2__label36xt0 G__label36xt1 C__label36xt2 VDD__label36xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
X37 VDD__label37xt0 VDD__label37xt1 VDD__label37xt2 VDD__label37xt3 sky130_fd_pr__pfet_01v8_lvt ad=2.32 pd=16.58 as=2.32 ps=16.58 w=8 l=20
Rw0 VDD VDD__label0xt0 12.5
Rw1 VDD VDD__label0xt1 12.5
Rw2 VDD VDD__label0xt2 12.5
Rw3 VDD VDD__label0xt3 12.5
Rw4 MC1_1 MC1_1__label1xt0 12.5
Rw5 G G__label1xt1 12.5
Rw6 VDD VDD__label1xt2 12.5
Rw7 VDD VDD__label1xt3 12.5
Rw8 MC1_1 MC1_1__label2xt0 12.5
Rw9 G G__label2xt1 12.5
Rw10 MC1_2 MC1_2__label2xt2 12.5
Rw11 VDD VDD__label2xt3 12.5
Rw12 C C__label3xt0 12.5
Rw13 G G__label3xt1 12.5
Rw14 MC1_2 MC1_2__label3xt2 12.5
Rw15 VDD VDD__label3xt3 12.5
Rw16 VDD VDD__label4xt0 12.5
Rw17 G G__label4xt1 12.5
Rw18 MA1_1 MA1_1__label4xt2 12.5
Rw19 VDD VDD__label4xt3 12.5
Rw20 MA1_2 MA1_2__label5xt0 12.5
Rw21 G G__label5xt1 12.5
Rw22 MA1_1 MA1_1__label5xt2 12.5
Rw23 VDD VDD__label5xt3 12.5
Rw24 MA1_2 MA1_2__label6xt0 12.5
Rw25 G G__label6xt1 12.5
Rw26 A A__label6xt2 12.5
Rw27 VDD VDD__label6xt3 12.5
Rw28 MP1_1 MP1_1__label7xt0 12.5
Rw29 G G__label7xt1 12.5
Rw30 VDD VDD__label7xt2 12.5
Rw31 VDD VDD__label7xt3 12.5
Rw32 MP1_1 MP1_1__label8xt0 12.5
Rw33 G G__label8xt1 12.5
Rw34 MP1_2 MP1_2__label8xt2 12.5
Rw35 VDD VDD__label8xt3 12.5
Rw36 P P__label9xt0 12.5
Rw37 G G__label9xt1 12.5
Rw38 MP1_2 MP1_2__label9xt2 12.5
Rw39 VDD VDD__label9xt3 12.5
Rw40 VDD VDD__label10xt0 12.5
Rw41 G G__label10xt1 12.5
Rw42 MB1_1 MB1_1__label10xt2 12.5
Rw43 VDD VDD__label10xt3 12.5
Rw44 MB1_2 MB1_2__label11xt0 12.5
Rw45 G G__label11xt1 12.5
Rw46 MB1_1 MB1_1__label11xt2 12.5
Rw47 VDD VDD__label11xt3 12.5
Rw48 MB1_2 MB1_2__label12xt0 12.5
Rw49 G G__label12xt1 12.5
Rw50 B B__label12xt2 12.5
Rw51 VDD VDD__label12xt3 12.5
Rw52 MT1_1 MT1_1__label13xt0 12.5
Rw53 G G__label13xt1 12.5
Rw54 VDD VDD__label13xt2 12.5
Rw55 VDD VDD__label13xt3 12.5
Rw56 MT1_1 MT1_1__label14xt0 12.5
Rw57 G G__label14xt1 12.5
Rw58 MT1_2 MT1_2__label14xt2 12.5
Rw59 VDD VDD__label14xt3 12.5
Rw60 T T__label15xt0 12.5
Rw61 G G__label15xt1 12.5
Rw62 MT1_2 MT1_2__label15xt2 12.5
Rw63 VDD VDD__label15xt3 12.5
Rw64 VDD VDD__label16xt0 12.5
Rw65 G G__label16xt1 12.5
Rw66 MC2_1 MC2_1__label16xt2 12.5
Rw67 VDD VDD__label16xt3 12.5
Rw68 MC2_2 MC2_2__label17xt0 12.5
Rw69 G G__label17xt1 12.5
Rw70 MC2_1 MC2_1__label17xt2 12.5
Rw71 VDD VDD__label17xt3 12.5
Rw72 MC2_2 MC2_2__label18xt0 12.5
Rw73 G G__label18xt1 12.5
Rw74 C C__label18xt2 12.5
Rw75 VDD VDD__label18xt3 12.5
Rw76 MC3_1 MC3_1__label19xt0 12.5
Rw77 G G__label19xt1 12.5
Rw78 VDD VDD__label19xt2 12.5
Rw79 VDD VDD__label19xt3 12.5
Rw80 MC3_1 MC3_1__label20xt0 12.5
Rw81 G G__label20xt1 12.5
Rw82 MC3_2 MC3_2__label20xt2 12.5
Rw83 VDD VDD__label20xt3 12.5
Rw84 C C__label21xt0 12.5
Rw85 G G__label21xt1 12.5
Rw86 MC3_2 MC3_2__label21xt2 12.5
Rw87 VDD VDD__label21xt3 12.5
Rw88 VDD VDD__label22xt0 12.5
Rw89 G G__label22xt1 12.5
Rw90 MT2_1 MT2_1__label22xt2 12.5
Rw91 VDD VDD__label22xt3 12.5
Rw92 MT2_2 MT2_2__label23xt0 12.5
Rw93 G G__label23xt1 12.5
Rw94 MT2_1 MT2_1__label23xt2 12.5
Rw95 VDD VDD__label23xt3 12.5
Rw96 MT2_2 MT2_2__label24xt0 12.5
Rw97 G G__label24xt1 12.5
Rw98 T T__label24xt2 12.5
Rw99 VDD VDD__label24xt3 12.5
Rw100 MB2_1 MB2_1__label25xt0 12.5
Rw101 G G__label25xt1 12.5
Rw102 VDD VDD__label25xt2 12.5
Rw103 VDD VDD__label25xt3 12.5
Rw104 MB2_1 MB2_1__label26xt0 12.5
Rw105 G G__label26xt1 12.5
Rw106 MB2_2 MB2_2__label26xt2 12.5
Rw107 VDD VDD__label26xt3 12.5
Rw108 B B__label27xt0 12.5
Rw109 G G__label27xt1 12.5
Rw110 MB2_2 MB2_2__label27xt2 12.5
Rw111 VDD VDD__label27xt3 12.5
Rw112 VDD VDD__label28xt0 12.5
Rw113 G G__label28xt1 12.5
Rw114 MP2_1 MP2_1__label28xt2 12.5
Rw115 VDD VDD__label28xt3 12.5
Rw116 MP2_2 MP2_2__label29xt0 12.5
Rw117 G G__label29xt1 12.5
Rw118 MP2_1 MP2_1__label29xt2 12.5
Rw119 VDD VDD__label29xt3 12.5
Rw120 MP2_2 MP2_2__label30xt0 12.5
Rw121 G G__label30xt1 12.5
Rw122 P P__label30xt2 12.5
Rw123 VDD VDD__label30xt3 12.5
Rw124 MA2_1 MA2_1__label31xt0 12.5
Rw125 G G__label31xt1 12.5
Rw126 VDD VDD__label31xt2 12.5
Rw127 VDD VDD__label31xt3 12.5
Rw128 MA2_1 MA2_1__label32xt0 12.5
Rw129 G G__label32xt1 12.5
Rw130 MA2_2 MA2_2__label32xt2 12.5
Rw131 VDD VDD__label32xt3 12.5
Rw132 A A__label33xt0 12.5
Rw133 G G__label33xt1 12.5
Rw134 MA2_2 MA2_2__label33xt2 12.5
Rw135 VDD VDD__label33xt3 12.5
Rw136 VDD VDD__label34xt0 12.5
Rw137 G G__label34xt1 12.5
Rw138 MC4_1 MC4_1__label34xt2 12.5
Rw139 VDD VDD__label34xt3 12.5
Rw140 MC4_2 MC4_2__label35xt0 12.5
Rw141 G G__label35xt1 12.5
Rw142 MC4_1 MC4_1__label35xt2 12.5
Rw143 VDD VDD__label35xt3 12.5
Rw144 MC4_2 MC4_2__label36xt0 12.5
Rw145 G G__label36xt1 12.5
Rw146 C C__label36xt2 12.5
Rw147 VDD VDD__label36xt3 12.5
Rw148 VDD VDD__label37xt0 12.5
Rw149 VDD VDD__label37xt1 12.5
Rw150 VDD VDD__label37xt2 12.5
Rw151 VDD VDD__label37xt3 12.5
C0 VDD__label0xt0 VDD 0.8f
C1 MC1_1__label1xt0 VDD 0.8f
C2 MC1_1__label2xt0 VDD 0.8f
C3 C__label3xt0 VDD 0.8f
C4 VDD__label4xt0 VDD 0.8f
C5 MA1_2__label5xt0 VDD 0.8f
C6 MA1_2__label6xt0 VDD 0.8f
C7 MP1_1__label7xt0 VDD 0.8f
C8 MP1_1__label8xt0 VDD 0.8f
C9 P__label9xt0 VDD 0.8f
C10 VDD__label10xt0 VDD 0.8f
C11 MB1_2__label11xt0 VDD 0.8f
C12 MB1_2__label12xt0 VDD 0.8f
C13 MT1_1__label13xt0 VDD 0.8f
C14 MT1_1__label14xt0 VDD 0.8f
C15 T__label15xt0 VDD 0.8f
C16 VDD__label16xt0 VDD 0.8f
C17 MC2_2__label17xt0 VDD 0.8f
C18 MC2_2__label18xt0 VDD 0.8f
C19 MC3_1__label19xt0 VDD 0.8f
C20 MC3_1__label20xt0 VDD 0.8f
C21 C__label21xt0 VDD 0.8f
C22 VDD__label22xt0 VDD 0.8f
C23 MT2_2__label23xt0 VDD 0.8f
C24 MT2_2__label24xt0 VDD 0.8f
C25 MB2_1__label25xt0 VDD 0.8f
C26 MB2_1__label26xt0 VDD 0.8f
C27 B__label27xt0 VDD 0.8f
C28 VDD__label28xt0 VDD 0.8f
C29 MP2_2__label29xt0 VDD 0.8f
C30 MP2_2__label30xt0 VDD 0.8f
C31 MA2_1__label31xt0 VDD 0.8f
C32 MA2_1__label32xt0 VDD 0.8f
C33 A__label33xt0 VDD 0.8f
C34 VDD__label34xt0 VDD 0.8f
C35 MC4_2__label35xt0 VDD 0.8f
C36 MC4_2__label36xt0 VDD 0.8f
C37 VDD__label37xt0 VDD 0.8f
.ends mirror_tree
