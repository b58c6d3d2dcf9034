"""Waveform measurements for the DLL benches."""
