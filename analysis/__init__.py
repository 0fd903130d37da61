# Track-and-hold waveform measurements
