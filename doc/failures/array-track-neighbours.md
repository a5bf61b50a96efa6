# b0's track beside the fixed part's

Every inner column carried a metal 1 track for each bottom-plate net in the order fixed, b0, b1 and on, whether or not the column held a unit of that net. b0's track ran beside the fixed part's, which carries drv_n, in all 14 columns, which put 107.8 fF from b0's plate to drv_n against 17.0 fF for b1, and every bit's track ran through columns with none of its units.

Cause: the tracks were drawn as a fixed set per column for equal neighbours, without regard to which nets the column holds.

Fix: a column carries a track only for the nets with units in it, from the bus up to the net's last unit there, and a vss track, tied to the metal 2 shields in every row gap, runs between the fixed track and b0's. b0's plate now sees 6.5 fF from drv_n and b1's 8.8 fF, Magic's wiring in all fell from 3,956 to 3,232 fF, and the step error fell from 4.17 to 1.78 fF at ss_cold (array_steps, merged extraction). The tracks differ in length with the rows of their last units.
