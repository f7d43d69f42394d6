* test input written here: 150 parallel fingers of 20 um, more than one model bin holds
.subckt wide OUT G VDD
X0 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X1 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X2 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X3 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X4 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X5 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X6 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X7 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X8 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X9 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X10 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X11 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X12 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X13 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X14 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X15 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X16 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X17 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X18 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X19 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X20 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X21 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X22 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X23 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X24 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X25 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X26 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X27 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X28 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X29 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X30 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X31 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X32 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X33 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X34 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X35 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X36 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X37 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X38 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X39 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X40 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X41 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X42 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X43 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X44 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X45 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X46 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X47 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X48 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X49 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X50 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X51 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X52 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X53 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X54 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X55 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X56 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X57 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X58 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X59 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X60 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X61 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X62 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X63 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X64 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X65 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X66 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X67 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X68 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X69 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X70 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X71 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X72 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X73 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X74 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X75 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X76 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X77 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X78 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X79 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X80 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X81 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X82 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X83 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X84 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X85 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X86 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X87 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X88 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X89 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X90 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X91 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X92 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X93 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X94 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X95 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X96 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X97 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X98 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X99 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X100 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X101 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X102 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X103 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X104 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X105 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X106 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X107 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X108 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X109 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X110 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X111 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X112 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X113 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X114 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X115 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X116 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X117 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X118 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X119 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X120 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X121 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X122 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X123 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X124 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X125 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X126 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X127 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X128 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X129 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X130 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X131 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X132 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X133 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X134 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X135 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X136 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X137 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X138 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X139 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X140 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X141 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X142 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X143 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X144 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X145 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X146 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X147 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X148 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
X149 OUT G VDD VDD sky130_fd_pr__pfet_01v8_lvt ad=5 pd=20.5 as=5 ps=20.5 w=20 l=4
.ends wide
