# Edge units and the weights of the outer groups

The extraction of the first array layout put about 0.57 fF between TOP and the
bottom plate of every unit, over and above the unit's model capacitance. It is
the fringe of the TopMetal1 plate and straps onto the unit's own Metal5 margin,
which the kit leaves to extraction. A unit beside the ring loses about 0.04 fF
of it for each side that faces an edge unit, because that part of the fringe
lands on VSS. The first placement gave M6 both outer columns of each array and
M3 the four corner places of the middle columns. M6 then came out 0.92 fF
below L6 (17.29 fF against 18.21 fF), a systematic 0.037 C between the two
halves of the largest weight. The random sigma of 32 units is 0.35 fF.

M6 and L6 now share the outer columns row by row, and M3 and L3 share the ends
of the middle columns, so that groups of equal weight have the same number of
unit sides on the ring. The extracted coupling of M6 and L6 differs by 0.12 fF
(17.69 fF against 17.80 fF), and that of M3 and L3 by 0.02 fF. The layout
script refuses a placement in which a unit and its opposite about the centre
differ in part or weight.

The ring also couples 12 fF from each TOP to VSS, through the TopMetal1 plates
facing each other across the 1.67 um gap and the fringe onto the edge units'
Metal5. A ring 1 um further out took 6 fF of that away in a trial extraction.
The ring was left at the array's pitch, which is what makes the outer units'
surroundings equal to the inner ones'.
