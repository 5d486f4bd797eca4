* matrix drivers, as the beam register's outputs drive them
xdrive_i0 off_i0 bit_i0 vlogic 0 sg13g2_buf_2
xdrive_i1 off_i1 bit_i1 vlogic 0 sg13g2_buf_2
xdrive_i2 off_i2 bit_i2 vlogic 0 sg13g2_buf_2
xdrive_i3 off_i3 bit_i3 vlogic 0 sg13g2_buf_2
xdrive_i4 off_i4 bit_i4 vlogic 0 sg13g2_buf_2
xdrive_i5 off_i5 bit_i5 vlogic 0 sg13g2_buf_2
xdrive_i6 off_i6 bit_i6 vlogic 0 sg13g2_buf_2
xdrive_i7 off_i7 bit_i7 vlogic 0 sg13g2_buf_2
xdrive_i8 off_i8 bit_i8 vlogic 0 sg13g2_buf_2
xdrive_q0 off_q0 bit_q0 vlogic 0 sg13g2_buf_2
xdrive_q1 off_q1 bit_q1 vlogic 0 sg13g2_buf_2
xdrive_q2 off_q2 bit_q2 vlogic 0 sg13g2_buf_2
xdrive_q3 off_q3 bit_q3 vlogic 0 sg13g2_buf_2
xdrive_q4 off_q4 bit_q4 vlogic 0 sg13g2_buf_2
xdrive_q5 off_q5 bit_q5 vlogic 0 sg13g2_buf_2
xdrive_q6 off_q6 bit_q6 vlogic 0 sg13g2_buf_2
xdrive_q7 off_q7 bit_q7 vlogic 0 sg13g2_buf_2
xdrive_q8 off_q8 bit_q8 vlogic 0 sg13g2_buf_2
