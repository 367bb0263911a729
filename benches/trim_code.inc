* committed trim code, picked by the trim search at typical
.param trim_code=21
