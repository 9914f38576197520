cd /work/project && bash -e -o pipefail -c 'python3 benches/pll.py loop'
