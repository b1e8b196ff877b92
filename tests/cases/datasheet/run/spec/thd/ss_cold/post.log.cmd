cd /tmp && bash -e -o pipefail -c 'python3 -m ebesh.spectrum thd $SIGNOFF_DIR/held.txt --first 1.497e-6 --period 500e-9 --points 64 --cycles 31'
