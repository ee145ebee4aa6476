* DEVICE VOLTAGES
* Makes vce_NAME and vbe_NAME of every npn that $bipolars lists, and names them in $columns;
* $vce_columns names the VCE alone, for records that need no VBE.
set columns = ( )
set vce_columns = ( )
let index = 1
while index <= $#bipolars
  set name = $bipolars[$&index]
  let position = index + 1
  set collector = $bipolars[$&position]
  let position = index + 2
  set base = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  let vce_$name = v($collector) - v($emitter)
  let vbe_$name = v($base) - v($emitter)
  set columns = ( $columns vce_$name vbe_$name )
  set vce_columns = ( $vce_columns vce_$name )
  let index = index + 4
end
