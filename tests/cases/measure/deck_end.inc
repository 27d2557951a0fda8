* last block of every case deck, so that a case whose deck stopped short fails
.control
echo "deck_end = 1"
.endc
