* Ideal pairs for the pair testbench
* Each device is a linear transconductor from S to its drain, g_SIZE per volt of source-gate voltage over vt_ideal.
* Device A has its threshold dv_SIZE/2 higher and device B dv_SIZE/2 lower, so IA equals IB at VGA - VGB = -dv_SIZE.
.param vt_ideal=0.7
.param g_small=60u g_medium=120u g_large=150u
.param dv_small=0 dv_medium=0 dv_large=0

.subckt diff_pair_small GA GB DA DB S NW
BA S DA I = {g_small}*(v(S) - v(GA) - {vt_ideal} - {dv_small}/2)
BB S DB I = {g_small}*(v(S) - v(GB) - {vt_ideal} + {dv_small}/2)
RNW NW S 1e9
.ends

.subckt diff_pair_medium GA GB DA DB S NW
BA S DA I = {g_medium}*(v(S) - v(GA) - {vt_ideal} - {dv_medium}/2)
BB S DB I = {g_medium}*(v(S) - v(GB) - {vt_ideal} + {dv_medium}/2)
RNW NW S 1e9
.ends

.subckt diff_pair_large GA GB DA DB S NW
BA S DA I = {g_large}*(v(S) - v(GA) - {vt_ideal} - {dv_large}/2)
BB S DB I = {g_large}*(v(S) - v(GB) - {vt_ideal} + {dv_large}/2)
RNW NW S 1e9
.ends
