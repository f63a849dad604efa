| KR-0900 | A tap or fill cell was asked for with fewer than one site. |
| KR-0901 | The template's site is too narrow for the rail mcons (ct.2) or for a tap kept half of difftap.3 from both edges. |
| KR-0902 | The template's li1 or met1 rail is too thin to hold a rail mcon with its enclosure (ct.4, m1.4). |
| KR-0903 | The template leaves no room for a one-cut p-tap between the edge strip, the psdm band and the n-well (n/psdm.5b, nsdm.1, difftap.11). |
| KR-0904 | The template leaves no room for a one-cut n-tap inside the n-well and clear of the nsdm band and the edge strip (difftap.10, n/psdm.5b, psdm.1). |
| KR-0910 | `kinrow cells` cannot create its output folder. |
