cd . && bash -e -o pipefail -c 'build/venv/bin/python benches/loop/loop.py'
