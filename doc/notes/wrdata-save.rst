wrdata of operating-point values needs a save
=============================================

Device values such as @n.xm1.nsg13_lv_nmos[gm] are not stored during a DC sweep unless they are saved first, and wrdata then writes the value of the last sweep point on every row. The sizing decks list every device value and node they need in a save line ahead of the analysis.
