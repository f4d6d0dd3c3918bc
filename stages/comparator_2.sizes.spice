* comparator_2 widths, written by stages/size.tcl
.param w_t1 = 0.69
.param w_t2 = 0.86
.param w_t3 = 1.08
.param w_t4 = 1.33
.param w_t5 = 0.69
.param w_t6 = 0.86
.param w_t7 = 1.08
.param w_t8 = 1.33
.param w_t9 = 0.48
.param w_t10 = 0.50
.param w_t11 = 0.42
.param w_t12 = 0.53
.param w_t13 = 0.42
.param w_t14 = 0.42
.param w_t15 = 0.48
.param w_t16 = 0.50
.param w_t17 = 0.53
.param w_t18 = 0.42
.param w_t19 = 0.42
.param w_t20 = 0.42
