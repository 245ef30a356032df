* static DAC gate drive
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0
vn7 b7_n 0 {vdd}
vn6 b6_n 0 {vdd}
vn5 b5_n 0 {vdd}
vn4 b4_n 0 {vdd}
vn3 b3_n 0 {vdd}
vn2 b2_n 0 {vdd}
vn1 b1_n 0 {vdd}
vn0 b0_n 0 {vdd}
