#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** replay stub ${REPLAY_VERSION:-1}"
    exit "${REPLAY_VERSION_STATUS:-0}"
fi
deck="$2"
for seconds in $(sed -n 's/^\*sleep //p' "$deck"); do
    sleep "$seconds"
done
if grep -q '^\*kill' "$deck"; then
    kill -9 $$
fi
sed -n 's/^\*out //p' "$deck"
sed -n 's/^\*err //p' "$deck" >&2
code=$(sed -n 's/^\*exit //p' "$deck")
exit "${code:-0}"
