#!/bin/sh
# =============================================================================
# signoff_all.sh  Sign-off run of every configuration
# =============================================================================
# The whole circuit's configuration runs in the background while the block
# configurations, each a few minutes long, run one after another beside it.
# Every log is printed, and the exit status fails if any run failed.
set -u
mkdir -p build/logs
rm -f build/logs/*.log build/logs/*.status

run() {
	name=$(basename "$1" .toml)
	signoff run "$1" > "build/logs/$name.log" 2>&1
	echo $? > "build/logs/$name.status"
}

run signoff/vref.toml &
for config in signoff/*.toml; do
	case $config in *.limits.toml|signoff/vref.toml) continue ;; esac
	run "$config"
done
wait

failed=0
for config in signoff/*.toml; do
	case $config in *.limits.toml) continue ;; esac
	name=$(basename "$config" .toml)
	echo "signoff run $config"
	cat "build/logs/$name.log"
	status=$(cat "build/logs/$name.status" 2>/dev/null || echo missing)
	if [ "$status" != 0 ]; then
		echo "signoff run $config: exit status $status"
		failed=1
	fi
done
exit $failed
