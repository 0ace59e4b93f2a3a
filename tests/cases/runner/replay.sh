#!/bin/sh
deck="$2"
for seconds in $(sed -n 's/^\*sleep //p' "$deck"); do
    sleep "$seconds"
done
sed -n 's/^\*out //p' "$deck"
sed -n 's/^\*err //p' "$deck" >&2
code=$(sed -n 's/^\*exit //p' "$deck")
exit "${code:-0}"
