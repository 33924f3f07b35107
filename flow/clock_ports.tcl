# Clock ports without input buffers
# The analog buffer's output inverter is sized to drive the ring gate's cell directly, and clk reaches
# only four cells. We mark the three port nets dont_touch before buffer_ports runs, which then skips
# them. The mark is kept in the database, so no later repair step buffers them either. The other ports
# keep their buffers, which DONT_BUFFER_PORTS would have dropped as well.
foreach port {clk clk_ptat clk_flat} {
  set_dont_touch [get_nets $port]
}
