resynth -corner slow
