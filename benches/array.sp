smoothread array: 1:8 copy of the centre mirror from 50 to 350 nA
* ----------------------------------------------------------------------
* array.sp  -  flat-field error of the centre mirror array alone
* ----------------------------------------------------------------------
.include ../cells/smoothread.spice

.include array.inc
.include guess_array.inc

.control
* full-node guess at this temperature
alterparam guess_temp = $temp
reset

* 375 down to 50 nA in 25 nA steps, each point from the last. The first
* point starts from the guess, which was taken there; it lies outside the
* range and is not judged. 200 nA is at index 6 of the judged points.
dc vctl 0.375 0.05 -0.025
let swept_na = 1e9*(-i(vout)/8 - i(vin))
let last = length(swept_na) - 1
let copy_na = swept_na[1,$&last]
let at_200 = copy_na[6]
let flat_field_na = vecmax(abs(copy_na - at_200))
let copy_error_200_na = at_200
print flat_field_na copy_error_200_na
.endc
.end
