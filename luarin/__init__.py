"""luarin-mdll product code: bench plumbing, waveform measurements, loop design and fits."""
