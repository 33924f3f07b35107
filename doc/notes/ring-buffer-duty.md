# The level-restoring buffer's duty cycle fell to 0.31

The first buffer for the current-fed ring took its load current from a 6.4u/8u PMOS on the PTAT copy
gate, at 0.4 times the ring current, and drove a plain inverter. In the ring block bench at typical,
25 C the clock's duty cycle was 0.31 to 0.41 and the buffer drew 1.4 uA to 2.9 uA. The long load's drain
junction and overlap put several femtofarads on the restored node, which rises only on the load current
while the input NMOS pulls it down fast, so the high phase was cut short. It was worse at 1.32 V, where
the node has further to rise.

We fixed it with a 1.5u/2u load on its own filtered bias line, which has a small drain, and a skewed
first inverter (0.4u/0.13u NMOS, 0.15u/0.4u PMOS) whose low threshold shortens the slow rising edge.
The same bench then gave a duty cycle of 0.47 to 0.51 at typical, 25 C
(`signoff sim signoff/tsense.toml ring --corner typical --at temp=25`, schematic).
