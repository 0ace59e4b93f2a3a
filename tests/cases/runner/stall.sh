#!/bin/sh
if [ "$1" = "--version" ]; then
    echo "** stub"
    exit 0
fi
grep -i '^\.tran' "$2" >> attempts.log
exec sleep 30
