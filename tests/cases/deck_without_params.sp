* deck without the parameters
.param other=1
.end
