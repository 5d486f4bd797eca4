* standby driver, as the beam register's pd output drives it; it comes after the phase shifter, so that
* every earlier device keeps its mismatch draw for a given seed
xdrive_pd pd bit_pd vlogic 0 sg13g2_buf_2
