* pair_n_w200 leaks 0.374 uA from DA to VSS, 0.11 % of its 340 uA tail
.subckt pair_n_w8 DA DB GA GB S VSS
BA DA S I = 1m * max(v(GA) - v(S) - 0.7, 0) ** 2
BB DB S I = 1m * max(v(GB) - v(S) - 0.7, 0) ** 2
.ends pair_n_w8
.subckt pair_n_w40 DA DB GA GB S VSS
BA DA S I = 1m * max(v(GA) - v(S) - 0.7, 0) ** 2
BB DB S I = 1m * max(v(GB) - v(S) - 0.7, 0) ** 2
.ends pair_n_w40
.subckt pair_n_w200 DA DB GA GB S VSS
BA DA S I = 1m * max(v(GA) - v(S) - 0.7, 0) ** 2
BB DB S I = 1m * max(v(GB) - v(S) - 0.7, 0) ** 2
ILEAK DA VSS 0.374u
.ends pair_n_w200
.subckt pair_p_w8 DA DB GA GB S VDD
BA S DA I = 1m * max(v(S) - v(GA) - 0.7, 0) ** 2
BB S DB I = 1m * max(v(S) - v(GB) - 0.7, 0) ** 2
.ends pair_p_w8
.subckt pair_p_w40 DA DB GA GB S VDD
BA S DA I = 1m * max(v(S) - v(GA) - 0.7, 0) ** 2
BB S DB I = 1m * max(v(S) - v(GB) - 0.7, 0) ** 2
.ends pair_p_w40
.subckt pair_p_w200 DA DB GA GB S VDD
BA S DA I = 1m * max(v(S) - v(GA) - 0.7, 0) ** 2
BB S DB I = 1m * max(v(S) - v(GB) - 0.7, 0) ** 2
.ends pair_p_w200
