Operating point of the whole macro
==================================

The convert deck failed its operating point at tt (gmin and source stepping
both failed), and the accuracy deck failed it at the slow corner. In the first,
the sequencer's outputs are not defined at the operating point, so the hold
switches are open and the held gates gn and gp are nodes with only capacitors
on them. In the second the same nodes float once the operating point is
taken with the hold switches in their run state.

The circuit is right to hold those nodes with no DC path. The benches now start
from zero (tran ... uic) with PD high, as after power-up, and release PD at
1 us, so every node reaches its state through the wake-up the macro would see.
The wake deck needs that start anyway, because its row asks for the reference
to start from zero.
