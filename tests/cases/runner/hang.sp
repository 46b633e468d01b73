v1 a 0 1
r1 a 0 1k
.control
let count = 0
while 1
  let count = count + 1
end
.endc
