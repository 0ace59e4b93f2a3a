#!/bin/sh
grep -i '^\.tran' "$2" >> attempts.log
exec sleep 30
