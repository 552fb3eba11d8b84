* Test stand-in for the cdac array and vcm_hold, not product. Ideal capacitors of the array's
* binary weights and a hold of the whole array's size, so known answers follow from unit alone.
.subckt array_standin top b7 b6 b5 b4 b3 b2 b1 b0 bd unit=46.3f
c7 top b7 {128*unit}
c6 top b6 {64*unit}
c5 top b5 {32*unit}
c4 top b4 {16*unit}
c3 top b3 {8*unit}
c2 top b2 {4*unit}
c1 top b1 {2*unit}
c0 top b0 {unit}
cd top bd {unit}
.ends array_standin

.subckt hold_standin hold vss unit=46.3f
chold hold vss {256*unit}
.ends hold_standin
