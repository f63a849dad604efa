#!/usr/bin/env bash
# Zeroes ccache's counters (zero) or prints the hits and misses counted since then (print LABEL), so a
# CI log shows whether a step's compiles came from the cache.
set -u
if ! command -v ccache >/dev/null; then
  echo "ccache: not installed, so nothing is cached"
  exit 0
fi
case ${1:-} in
  zero) ccache --zero-stats >/dev/null ;;
  print)
    ccache --print-stats | awk -v label="${2:-}" '
      $1 == "direct_cache_hit" || $1 == "preprocessed_cache_hit" { hits += $2 }
      $1 == "cache_miss" { misses += $2 }
      END { printf "ccache in %s: %d hits, %d misses\n", label, hits, misses }' ;;
  *) echo "usage: ccache_stats.sh zero | print LABEL" >&2; exit 2 ;;
esac
