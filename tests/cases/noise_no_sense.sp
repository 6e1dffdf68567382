noise of 1 megohm on a held pin, read without the current sense
vmid vmid 0 0.6
rsrc pin 0 1meg
isrc 0 pin dc 0 ac 1
rl pin mid 10k noisy=0
vs mid vmid 0
cl pin 0 0.5p
.temp 27
.control
ac lin 1 1k 1k
let sense = mag(v(s_pin))
if sense > 0.5
  noise v(s_pin) isrc dec 50 1k 1meg
  setplot noise2
  let pin_na = onoise_total*1e9
  echo "pin_na = $&pin_na"
else
  echo "no current sense at the pin"
end
.endc
.end
