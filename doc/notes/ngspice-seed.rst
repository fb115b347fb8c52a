Mismatch draws ignore set rndseed
=================================

With `set rndseed` in the run folder's .spiceinit, two runs of the same mismatch deck gave different agauss draws, so the sigma(I)/I check in doc/sizing.md moved from run to run. The deck now carries `.option seed=11`, which gives the same draws every time.
