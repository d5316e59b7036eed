* no models
.temp 27
