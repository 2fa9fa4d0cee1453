# Drawn shapes for the wide-metal space check (legook/widespace.py), in um, with the
# spaces it must report: [rule, metal, space_um, x_um, y_um] at the middle of each gap.
# Written for these tests.

[[case]]
name = "line 0.5 um above a 20 um plate, run 12 um"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.5, 16, 21.5]]
spaces = [["M5.f", "Metal5", 0.5, 10, 20.25]]

[[case]]
name = "the same at 0.6 um"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.6, 16, 21.6]]
spaces = []

[[case]]
name = "the same at 0.3 um, half the rule"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.3, 16, 21.3]]
spaces = [["M5.f", "Metal5", 0.3, 10, 20.15]]

[[case]]
name = "line 0.5 um left of a plate on Metal3, run 16 um"
boxes = [["Metal3", 0, 0, 20, 20], ["Metal3", -1.5, 2, -0.5, 18]]
spaces = [["M3.f", "Metal3", 0.5, -0.25, 10]]

[[case]]
name = "run of exactly 10 um"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.5, 14, 21.5]]
spaces = []

[[case]]
name = "run of 8 um"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.5, 12, 21.5]]
spaces = []

[[case]]
name = "two lines 4.9 um wide, 0.5 um apart over 20 um"
boxes = [["Metal2", 0, 0, 20, 4.9], ["Metal2", 0, 5.4, 20, 10.3]]
spaces = []

[[case]]
name = "line beside a narrow arm of a plate"
boxes = [["Metal4", 0, 0, 20, 20], ["Metal4", 0, 20, 2, 40], ["Metal4", 2.5, 22, 4, 38]]
spaces = []

[[case]]
name = "notch of 0.5 um inside one shape"
boxes = [["Metal1", 0, 0, 20, 20], ["Metal1", 0, 20.5, 20, 30], ["Metal1", 19, 20, 20, 20.5]]
spaces = [["M1.f", "Metal1", 0.5, 9.5, 20.25]]

[[case]]
name = "two plates, found once"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 0, 20.5, 20, 40]]
spaces = [["M5.f", "Metal5", 0.5, 10, 20.25]]

[[case]]
name = "same shapes on TopMetal1, which the rules leave out, beside a Metal1 square"
boxes = [["TopMetal1", 0, 0, 20, 20], ["TopMetal1", 4, 20.5, 16, 21.5], ["Metal1", 40, 0, 41, 1]]
spaces = []

[[case]]
name = "0.5 um gap first, 0.4 um gap second"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.5, 16, 21.5], ["Metal5", -1.4, 4, -0.4, 16]]
spaces = [["M5.f", "Metal5", 0.4, -0.2, 10], ["M5.f", "Metal5", 0.5, 10, 20.25]]

[[case]]
name = "0.4 um gap first, 0.5 um gap second"
boxes = [["Metal5", 0, 0, 20, 20], ["Metal5", 4, 20.4, 16, 21.4], ["Metal5", -1.5, 4, -0.5, 16]]
spaces = [["M5.f", "Metal5", 0.4, 10, 20.2], ["M5.f", "Metal5", 0.5, -0.25, 10]]

[[case]]
name = "Metal2 lines 0.5 um wide, 0.22 um apart over 2 um"
boxes = [["Metal2", 0, 0, 2, 0.5], ["Metal2", 0, 0.72, 2, 1.22]]
spaces = [["M2.e", "Metal2", 0.22, 1, 0.61]]

[[case]]
name = "the same 0.24 um apart"
boxes = [["Metal2", 0, 0, 2, 0.5], ["Metal2", 0, 0.74, 2, 1.24]]
spaces = []

[[case]]
name = "Metal2 lines 0.38 um wide, 0.22 um apart over 2 um"
boxes = [["Metal2", 0, 0, 2, 0.38], ["Metal2", 0, 0.6, 2, 0.98]]
spaces = []

[[case]]
name = "Metal1 lines 0.32 um wide, 0.2 um apart over 1.5 um"
boxes = [["Metal1", 0, 0, 1.5, 0.32], ["Metal1", 0, 0.52, 1.5, 0.84]]
spaces = [["M1.e", "Metal1", 0.2, 0.75, 0.42]]

[[case]]
name = "line 0.22 um beside a Metal4 plate breaks both rules"
boxes = [["Metal4", 0, 0, 20, 20], ["Metal4", 4, 20.22, 16, 21.22]]
spaces = [["M4.e", "Metal4", 0.22, 10, 20.11], ["M4.f", "Metal4", 0.22, 10, 20.11]]

[[case]]
name = "TopMetal2 lines 6 um wide, 4 um apart over 60 um"
boxes = [["TopMetal2", 0, 0, 60, 6], ["TopMetal2", 0, 10, 60, 16]]
spaces = [["TM2.bR", "TopMetal2", 4.0, 30, 8]]

[[case]]
name = "the same over 40 um"
boxes = [["TopMetal2", 0, 0, 40, 6], ["TopMetal2", 0, 10, 40, 16]]
spaces = []

[[case]]
name = "TopMetal2 lines 6 um wide, 4 um apart over 60 um, one under the inductor marker"
boxes = [["TopMetal2", 0, 0, 60, 6], ["TopMetal2", 0, 10, 60, 16], ["IND", -1, 9, 61, 17]]
spaces = [["TM2.bR", "TopMetal2", 4.0, 30, 8]]

[[case]]
name = "the same with both under the marker"
boxes = [["TopMetal2", 0, 0, 60, 6], ["TopMetal2", 0, 10, 60, 16], ["IND", -1, -1, 61, 17]]
spaces = []
