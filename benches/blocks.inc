* Amplifier assembled from its blocks

* The blocks stand at the deck's top level, wired as in the danvera cell, because
* signoff renames the array's inner nets (xarr.xb5_0.pg) for the extracted array
* only where the deck itself instantiates the array. Supplies pgvdd, bdvdd and arvdd.
xpg pgvdd 0 clk up dnb phasegen
xpgroute up dnb 0 phaseroute

* bit drivers, each path sized for its units and route
xbd0 bdvdd 0 b0 up dnb pgi0 ngi0 bitdrv wpgi={wpgi0} wngi={wngi0}
xbd1 bdvdd 0 b1 up dnb pgi1 ngi1 bitdrv wpgi={wpgi1} wngi={wngi1}
xbd2 bdvdd 0 b2 up dnb pgi2 ngi2 bitdrv wpgi={wpgi2} wngi={wngi2}
xbd3 bdvdd 0 b3 up dnb pgi3 ngi3 bitdrv wpgi={wpgi3} wngi={wngi3}
xbd4 bdvdd 0 b4 up dnb pgi4 ngi4 bitdrv wpgi={wpgi4} wngi={wngi4}
xbd5 bdvdd 0 b5 up dnb pgi5 ngi5 bitdrv wpgi={wpgi5} wngi={wngi5}

xarr arvdd 0 pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top array
xwire pgi0 pgi1 pgi2 pgi3 pgi4 pgi5 ngi0 ngi1 ngi2 ngi3 ngi4 ngi5 top 0 wires
xout top rfout 0 outnet
RLOAD rfout 0 50
