Source stronger than the sink at the fast corner
================================================

The trimmed current at the fast corner was 3.75% from 1 uA against the
specification's 5%, because one trim code serves both sources and the source
ran about 4% above the sink there. The NMOS copy of the sink replica, which
feeds the source replica, has its drain on the source replica's gate rp,
while the replica's own drain is its gate rn. An operating point of dapcdc_bias
and dapcdc_isrc (schematic, SENSE at 0.45 V, IB_ISRC from the reference) put
rn at 0.39, 0.41 and 0.37 V and rp at 0.52, 0.41 and 0.64 V at tt, slow and
fast. With the kit's lv NMOS output conductance the copy then ran 1 to 5%
high, and the source/sink ratio over the 16 codes was 0.990 to 1.047.

The copy now has a cascode (XMcas) whose gate is one V_GS above rn. The DAC
feeds the replica through a diode of the same size (XMshift), so the copy's
drain sits at rn at every corner and code, and both cascodes see the same body
bias. At slow, where rp is close to rn, the cascode runs in triode and changes
nothing. The same operating point gives a source/sink ratio of 0.983 to 0.996
over the codes and corners, which the trim search can split.
