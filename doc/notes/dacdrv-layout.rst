Drawn DAC drivers
=================

Budget
------

The budget below was set before drawing. It covers what the layout adds to the schematic
driver: wiring capacitance on the bottom plate and series resistance in the switch paths. The
switches' own junctions are in the schematic already (``ad`` and ``pd`` of w x 0.29 um) and are
not counted, because a single-finger device from the kit's generator has exactly that drain.

Bottom-plate capacitance
   All parasitic on b8 and on b7 must stay at or below 8 % of the group's capacitance. The
   array's own share is fixed by its wiring (277.4 fF on b8, 179.6 fF on b7), so it is largest
   where the groups are smallest, at ff_hot. The driver and the bus between driver and array
   share what is left. sq_core carries 5 fF for that bus.

   .. table:: Room on the bottom plate

      =====  ======  =================  ===============  =================  ===============
      Group  Corner  Group (fF)         Array's share    8 % (fF)           Left for bus
                                                                            and driver (fF)
      =====  ======  =================  ===============  =================  ===============
      b8     tt      5546.6             5.00 %           443.7              166.3
      b8     ff_hot  4717.7             5.88 %           377.4              100.0
      b7     tt      2773.6             6.47 %           221.9              42.3
      b7     ff_hot  2360.0             7.61 %           188.8              9.2
      =====  ======  =================  ===============  =================  ===============

   The driver's own wiring on ``bp`` may therefore add at most 40 fF in sq_dacdrv256 and 4 fF
   in sq_dacdrv128, which leaves the bus 60 fF and 5 fF at ff_hot. The other groups' plates
   carry no such limit, since a driven plate's kick settles through its own driver.

Series resistance
   Each bus, from the driver's switch to the array, may add at most 10 % of its driver's
   on-resistance. The driver's own share is 2 %, which is 6 ohm on the MSB vref path (310 ohm
   at ss_cold), 4 ohm on its ground path (210 ohm at ss_hot) and 9 ohm on its vcm path
   (470 ohm at ss_hot). The smaller groups have proportionally more. The vref net from the
   macro's pin to the MSB drivers' vref ports may add at most 1 ohm, which is the top level's
   share. The resistances are estimated from the drawn geometry with the kit's sheet and contact
   resistances (met1 and met2 0.125 ohm/sq, met3 0.047 ohm/sq, via1 4.5 ohm, via2 3.41 ohm),
   because the cells are extracted for capacitance only.

Substrate and wells
   Every NMOS sits in its own p-tap guard ring tied to avss, so no extracted node floats. The
   vref switch's n-well is tied to vref and kept 2 um from the avdd wells of the other PMOS.
