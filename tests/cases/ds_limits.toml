# datasheet table test: a made-up locked part
[[spec]]
name = "gain"
figure = "trim.gain"
min = 4.9
max = 5.1
unit = "kHz/nA"
about = "Trimmed gain"
