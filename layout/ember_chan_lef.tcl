# ember_chan's abstract: its pins on their own metal, and one obstruction over the rest

drc off
load ember_chan
select top cell
lef write ../lef/ember_chan.lef -hide
quit -noprompt
