family: bad
pins: [A, Y
