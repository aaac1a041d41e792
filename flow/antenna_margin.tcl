# The global router's antenna repair aims 30 % below the limit. The detailed router's wires
# differ from the guides, and a net that it leaves over the limit gets a diode, which costs
# another pin access and routing pass.
rename repair_antennas stock_repair_antennas
proc repair_antennas { args } {
  return [stock_repair_antennas {*}$args -ratio_margin 30]
}
