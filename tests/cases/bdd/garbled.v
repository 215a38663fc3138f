// A module cut off in its port list
module garbled (
    input  a,
    input  b
    output y
