dapcdc_isrc: current left in power-down
=======================================

The block does not yet meet "no current from AVDD when IB_ISRC is zero". The
trim DAC, the replicas and the copy are all mirrors of IB_ISRC and stop with
it, but the main sources run from the held gates gn and gp, and nothing in the
block discharges them when the reference goes away.

Two cases were run in a scratch transient at the fast corner (schematic, code
8, PHI1 = PHI2 = 0, IB_ISRC stepped from 1 uA to zero at 5 us):

===========================  ==========  ===========  ===========
SMP during power-down        at 20 us    at 100 us    at 200 us
===========================  ==========  ===========  ===========
high (hold switches closed)  0.22 uA     0.13 uA      0.12 uA
low (as dapcdc_seq drives)   0.91 uA     0.91 uA      0.91 uA
===========================  ==========  ===========  ===========

With SMP low the held gates keep their charge for hundreds of milliseconds,
because their leakage is only a few pA. With SMP high they discharge through
the unpowered replicas, but only logarithmically (a diode-connected device
discharging its own gate).

The block had no power-down input, and while holding it could not tell a
missing reference from a normal hold.

Fix
---

dapcdc_isrc now has a PD input. PD opens the main sources' series switches:
the sink's XMsink_sw, whose gate was tied to AVDD, now takes pd_b, and the
source gained XMsrc_sw between AVDD and its degeneration, with a matching
four-times switch in the source replica. PD also parks the replica nodes, so
the held gates follow through the hold switches (isrc-park-leakage.rst). The
pd bench now reads the current 20 us after PD rises, and the wake bench still
meets its rows at every corner (README results).
