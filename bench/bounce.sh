#!/bin/sh
# bounce: the product and the reference, one circuit after the other
set -eu
bench=$(pwd)/bench
cd "$SIGNOFF_DIR"

for stage in product reference; do
  # write the stage's deck around the corner's models and the cells
  deck=bounce_$stage.sp
  log=bounce_$stage.log
  {
    echo "* bounce, $stage stage, $SIGNOFF_CORNER"
    echo ".include $SIGNOFF_HEADER"
    echo ".include $SIGNOFF_NETLIST"
    echo ".include $bench/bounce_$stage.spice"
    echo ".end"
  } > "$deck"

  # simulate it; a search out of trials or any ngspice error fails the run
  echo "bounce: simulating the $stage stage" >&2
  rm -f bounce.txt
  status=0
  ngspice -b "$deck" > "$log" 2>&1 || status=$?
  if [ "$status" -ne 0 ] || grep -qiE "^error|timestep too small|simulation\(s\) aborted" "$log" || [ ! -s bounce.txt ]; then
    echo "bounce: the $stage stage failed (ngspice exit $status), from $SIGNOFF_DIR/$log:" >&2
    grep -iE "error|timestep too small|aborted" "$log" | head -5 >&2 || true
    exit 1
  fi
  mv bounce.txt "bounce_$stage.txt"

  # print the stage's search figures under its own names
  sed -n "s/^\(settle_[a-z_]*\) = /\1_$stage = /p" "$log"
done

# measure both stages against each other
exec python3 "$bench/../measure/bounce.py" --product bounce_product.txt --reference bounce_reference.txt \
  --start 2e-6 --cout 20e-6
