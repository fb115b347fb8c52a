Kit .spiceinit expands $PDK from the shell
==========================================

The osdi lines of the kit's .spiceinit name their files through $PDK_ROOT/$PDK, and the shell on this machine has PDK set to another kit, so ngspice could not load the PSP models and every sg13_lv device was dropped. tools/sizing.py now copies only the osdi lines into its run folder and expands $PDK to ihp-sg13g2 itself, whatever the environment holds.
