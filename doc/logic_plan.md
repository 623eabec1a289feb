# Logic of a byte (not built yet)

The logic for a byte of eight DQ slices and one strobe is synthesisable SystemVerilog on sky130_fd_sc_hd.
It holds an APB-style register block, a sequencer with a time-out on every phase, a PRBS7 generator and
checker, the gearbox from eight bits at 200 MHz to a 16-bit word at 100 MHz, and the engines of ZQ
calibration, slicer offset calibration and tail adaptation. None of it is written yet; it is listed in
signoff/pending. This note holds the rules that the design reviews added, so that they are built in.

## Sequence

The sequencer runs these phases in order. An expired time-out sets the phase's flag in the status register
and stops the sequence.

| Phase | What it does | Ends when |
|---|---|---|
| ZQ | binary search of the termination code against the 200 ohm ZQ resistor | the code is found, or the ZQ time-out (an out-of-range resistor) |
| read handshake | waits for the controller to confirm, through a register, that a continuous all-ones read is running | the handshake bit is set |
| offset | termination off, attenuator shunt legs open, preamp inputs shorted to VREF at its mission code, h1, dLev and the tail amplitude held at zero, each data slicer forced in turn through dfe_select's cal_force, trim search per slicer | every trim found |
| codes | waits for the VREF and strobe codes from the register block (they come from the model's eye scan) | the codes are written |
| alignment | reads a known marker word from the DRAM and sets a bit slip over all 16 positions | the marker is found in one position |
| adapt | dLev and h1 acquisition, then the sign-sign SM tail update with the model's vote rules and exit rule | no tail code moved for three blocks of 512 votes, or the time-out |
| PRBS7 | checks PRBS7 on the aligned words | the check count is reached |

## Rules from the reviews

- Offset calibration needs the strobe running and DQ at a steady high level, which only a continuous
  all-ones read gives. With an ordinary read the DRAM pulls DQ to 0 V while the termination is off, and
  about 0.11 mA flows through the shorting switch (nearly 60 mV at the slicer, beyond the trim range). So
  the sequencer waits for the read handshake, and the strobe legs keep their termination and attenuators
  on (they do in cells/lane.spice). The logic bench tests both wrong states (no strobe, and DQ toggling).
- The dividers start in either phase and the gearbox adds its own ambiguity, and PRBS7 passes at any
  shift, so the word alignment needs the marker phase above. The logic bench tests every starting
  position of the dividers and the gearbox.
- The error words are paired with the data words of the same 200 MHz cycle: the error slicer's output is
  retimed on clk0's falling edge by the same flop as d_even, so both reach their demultiplexers with the
  same timing.
- The adaptation ends by the exit rule and then holds its codes. The model's latest exit in its sweep was
  at 84,648 UI, so the adaptation time-out must be longer than that.
- The error slicer has one 4 mV DAC, and its threshold dLev + h1 is set as one code, rounded from the two.
