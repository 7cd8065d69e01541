"""Waveform measurements of the cushion-bias benches: settling cycles, EMI shift, trim replay."""
