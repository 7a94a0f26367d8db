* Olispan noise bench, DCO noise sources: .noise at frozen points of the cycle
* The transistor DCO with its bias at the lock code, its ring nodes n1, n2,
* n3 and its virtual supply vv held by sources at the voltages of one point
* of the cycle (run.inc: vectors fz_n1, fz_n2, fz_n3, fz_vv from the
* reference copy of noise_isf.sp). Each device's noise current then flows
* into the holding sources; the CCVS s_a (1 V/A) reads source a's current.
* For each point, .noise of v(s_a) for each node and of v(s_a, s_b) for
* each pair gives the currents' spectral densities and the real part of
* their cross spectra; benches/noise.py weights them by the impulse
* sensitivities. Written to nz.txt, a line per point p, output m and
* frequency index k: "nz p m k f density" (A/sqrt(Hz)).
.include run.inc
vdd vdd 0 {vdd} $ supply
ven en 0 {vdd} $ bias enabled
vh0 h0 0 {vdd*(hdr-2*floor(hdr/2))} $ code levels from hdr, band, fine: ideal, never moving
vh1 h1 0 {vdd*floor(hdr/2)} $ header bit 1
vb0 b0 0 {vdd*(band-2*floor(band/2))} $ band bits
vb1 b1 0 {vdd*(floor(band/2)-2*floor(band/4))} $ band bit 1
vb2 b2 0 {vdd*(floor(band/4)-2*floor(band/8))} $ band bit 2
vb3 b3 0 {vdd*floor(band/8)} $ band bit 3
vf0 f0 0 {vdd*(fine-2*floor(fine/2))} $ fine bits (the DCO's pins, 128 mid)
vf1 f1 0 {vdd*(floor(fine/2)-2*floor(fine/4))} $ fine bit 1
vf2 f2 0 {vdd*(floor(fine/4)-2*floor(fine/8))} $ fine bit 2
vf3 f3 0 {vdd*(floor(fine/8)-2*floor(fine/16))} $ fine bit 3
vf4 f4 0 {vdd*(floor(fine/16)-2*floor(fine/32))} $ fine bit 4
vf5 f5 0 {vdd*(floor(fine/32)-2*floor(fine/64))} $ fine bit 5
vf6 f6 0 {vdd*(floor(fine/64)-2*floor(fine/128))} $ fine bit 6
vf7 f7 0 {vdd*floor(fine/128)} $ fine bit 7
xbias en vbp vdd 0 bias $ its noise reaches vv through the header
xdco vbp h0 h1 b0 b1 b2 b3 f0 f1 f2 f3 f4 f5 f6 f7 out vdd 0 dco $ the ring frozen by Vz1-Vz4
Cload out 0 45f $ * estimate: as in noise_isf.sp
* holding sources (values set per point) and their current readers
Vz1 xdco.n1 0 dc 0 ac 1 $ ring node n1
Vz2 xdco.n2 0 dc 0 ac 1 $ ring node n2
Vz3 xdco.n3 0 dc 0 ac 1 $ ring node n3
Vz4 xdco.vv 0 dc 0 ac 1 $ virtual supply
Hs1 s1 0 Vz1 1 $ noiseless: reads n1's current
Hs2 s2 0 Vz2 1 $ as Hs1, n2
Hs3 s3 0 Vz3 1 $ as Hs1, n3
Hs4 s4 0 Vz4 1 $ as Hs1, vv
.control
set num_threads=1
option seed=1
* the sparse solver: KLU breaks .noise
option sparse
echo "* noise densities: nz point output index frequency A/sqrt(Hz)" > nz.txt
let np = length(fz_n1)
let p = 0
while p < np
  let x = fz_n1[p]
  alter Vz1 dc = $&x
  let x = fz_n2[p]
  alter Vz2 dc = $&x
  let x = fz_n3[p]
  alter Vz3 dc = $&x
  let x = fz_vv[p]
  alter Vz4 dc = $&x
  let m = 0
  foreach out v(s1) v(s2) v(s3) v(s4) v(s1,s2) v(s1,s3) v(s1,s4) v(s2,s3) v(s2,s4) v(s3,s4)
    noise $out Vz1 dec 2 10k 1G
    setplot previous
    let nk = length(onoise_spectrum)
    let k = 0
    while k < nk
      let dens = onoise_spectrum[k]
      let fk = frequency[k]
      echo "nz $&p $&m $&k $&fk $&dens" >> nz.txt
      let k = k + 1
    end
    destroy all
    let m = m + 1
  end
  let p = p + 1
end
rusage all
quit
.endc
.end
