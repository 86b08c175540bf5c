"""Post-processing of the Emedac testbench waveforms into signoff figures."""
