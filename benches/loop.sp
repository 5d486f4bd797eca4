drift-phasor vga local loop: driving-point impedance at the vga bases and collectors, 1 to 200 GHz
.include fixture.spice
.include static_bits.spice
.include held_bits.spice

vport_in rfin 0 0
rport_in rfin 0 50
rload rfout 0 50

* one site at a time carries 1 A of ac, into both nodes of its pair for the common mode
* and into one and out of the other for the differential mode
.param site = 0
.param mode = 1
.func on(k) = (site == k)
ibase_i_p 0 xdut.xvga_i.xgm.base_a dc 0 ac {on(0)}
ibase_i_n 0 xdut.xvga_i.xgm.base_b dc 0 ac {on(0)*mode}
icollector_i_p 0 xdut.xvga_i.x_a dc 0 ac {on(1)}
icollector_i_n 0 xdut.xvga_i.x_b dc 0 ac {on(1)*mode}
ibase_q_p 0 xdut.xvga_q.xgm.base_a dc 0 ac {on(2)}
ibase_q_n 0 xdut.xvga_q.xgm.base_b dc 0 ac {on(2)*mode}
icollector_q_p 0 xdut.xvga_q.x_a dc 0 ac {on(3)}
icollector_q_n 0 xdut.xvga_q.x_b dc 0 ac {on(3)*mode}

.control
set num_threads=1
* states 0, 2, 4, 6 and 12 give each vga the levels -2 to +3, and the load on its collectors
* hardly moves with the state, since a dumped unit conducts like a signed one
foreach code 0 2 4 6 12
  alterparam state = $code
  foreach mode 1 -1
    alterparam mode = $mode
    foreach site 0 1 2 3
      alterparam site = $site
      reset
      ac dec 100 1g 200g
      if $site = 0
        let z = v(xdut.xvga_i.xgm.base_a) + $mode * v(xdut.xvga_i.xgm.base_b)
      end
      if $site = 1
        let z = v(xdut.xvga_i.x_a) + $mode * v(xdut.xvga_i.x_b)
      end
      if $site = 2
        let z = v(xdut.xvga_q.xgm.base_a) + $mode * v(xdut.xvga_q.xgm.base_b)
      end
      if $site = 3
        let z = v(xdut.xvga_q.x_a) + $mode * v(xdut.xvga_q.x_b)
      end
      wrdata loop_{$code}_{$mode}_{$site} z
      destroy
    end
  end
end
.endc
.end
