* DEVICE NODES
* Saves the terminals of every npn that $bipolars lists.
let index = 1
while index <= $#bipolars
  let position = index + 1
  set collector = $bipolars[$&position]
  let position = index + 2
  set base = $bipolars[$&position]
  let position = index + 3
  set emitter = $bipolars[$&position]
  save v($collector) v($base) v($emitter)
  let index = index + 4
end
