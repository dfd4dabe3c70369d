# Repair and floorplan would remove a bus driver as dead logic or buffer a
# tri-state output, and dont_touch on the instances would leave their rails
# unconnected, so the bus nets and the receiver nets are held instead.
set_dont_touch [get_nets {bus* rx*}]
