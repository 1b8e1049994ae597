Sequencer vectors reversed in d_cosim
=====================================

The first convert run at tt never produced the counts, and the run and phi
waveforms sat at half the supply. A three-bit test module in d_cosim showed
that the first node of each bracket list is the top bit of the Verilog vector,
where the wrapper had taken it as bit 0. The clock then went to the phi input,
and NSEL read as 2 (N = 8). tb/dapcdc_seq_cosim.sv now assigns its vectors in
list order, top bit first, and the sequencer alone with an ideal phi source
reaches READY at 17.0 us (16 us after PD falls) and DONE with all three counts
(scratch ngspice run of benches/sequencer.sp with an ideal phi source, logic
only, no analog block).
