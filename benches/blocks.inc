* Amplifier assembled from its blocks

* The blocks stand at the deck's top level, wired as in the danvera cell, because
* signoff renames the array's inner nets (xarr.xb5_0.pg) for the extracted array
* only where the deck itself instantiates the array. Supplies pgvdd, bdvdd and arvdd.
xpg pgvdd 0 clk up dnb phasegen
xpgroute up dnb 0 phaseroute

* bit drivers, each path sized for its units and route
xbd bdvdd 0 b0 b1 b2 b3 b4 b5 up dnb pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 drivers

xarr arvdd 0 pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top array
xwire pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top 0 wires
xout top rfout 0 outnet
RLOAD rfout 0 50
