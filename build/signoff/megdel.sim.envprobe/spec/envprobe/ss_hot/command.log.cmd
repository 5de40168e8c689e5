cd /work/main && bash -e -o pipefail -c 'sh benches/envprobe.sh'
